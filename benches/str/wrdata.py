# ========================================================================
# wrdata.py: ngspice wrdata tables as named columns
# ========================================================================

import math
from pathlib import Path


class WaveError(Exception):
    pass


def read_blocks(path):
    """Blocks of {column name: values}, one per 'time ...' name row, names in lower case."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read waveforms ({error})") from None

    blocks, names = [], None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == "time":
            names = [field.lower() for field in fields]
            if len(set(names)) != len(names):
                raise WaveError(f"{path}:{number}: column names are not distinct (one is repeated)")
            blocks.append({name: [] for name in names})
            continue
        if names is None:
            raise WaveError(f"{path}:{number}: data before the column names (no time column)")
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise WaveError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            blocks[-1][name].append(value)

    if not blocks:
        raise WaveError(f"{path}: no waveforms")
    for index, block in enumerate(blocks, 1):
        times = block["time"]
        if len(times) < 2:
            raise WaveError(f"{path}: block {index} has fewer than two rows")
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise WaveError(f"{path}: block {index} runs backwards in time")
    return blocks
