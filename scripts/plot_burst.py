import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import NUMBER_PATTERN, MeasureError, read_wrdata

ROLES = ("vin", "vout", "en", "ref_en", "pass_en", "ready", "pgood", "iload")
LOGIC = ROLES[2:7]
USAGE = ("usage: python3 scripts/plot_burst.py DATA.txt OUT.png\n"
         "DATA.txt: ngspice wrdata of vin vout en ref_en pass_en ready pgood and load current, in that order")


def layout(path):
    """(single_scale, header names or None) of a burst wrdata file, from its first lines."""
    lines = [line for line in Path(path).read_text().split("\n") if line and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: no data")
    first = lines[0].split()
    header = not all(NUMBER_PATTERN.fullmatch(field) for field in first)
    row = lines[1 if header else 0].split()
    if len(row) == len(ROLES) + 1:
        single = True
    elif len(row) == 2 * len(ROLES):
        single = False
    else:
        raise MeasureError(f"{path}: {len(row)} columns, expected {len(ROLES) + 1} or {2 * len(ROLES)} for {len(ROLES)} vectors")
    if not header:
        return single, None
    # header names with spaces would misalign here
    names = first[1:] if single else first[1::2]
    if len(names) != len(ROLES):
        raise MeasureError(f"{path}: header {first!r} does not name {len(ROLES)} vectors")
    return single, names


def plot(data_path, png_path):
    """Draw the burst record as three panels into png_path."""
    single, names = layout(data_path)
    data = read_wrdata(data_path, names or ROLES, single_scale=single, header=names is not None)
    values = dict(zip(ROLES, (data[name] for name in (names or ROLES))))
    ms = data["time"] * 1e3

    figure, (supply, logic, load) = plt.subplots(
        3, 1, sharex=True, figsize=(6.4, 6.0), height_ratios=(3, 3, 1.4), layout="constrained")

    # SUPPLY
    supply.plot(ms, values["vin"], label="vin", color="tab:gray")
    supply.plot(ms, values["vout"], label="vout", color="tab:blue")
    supply.set_ylabel("voltage (V)")
    supply.legend(loc="center right", frameon=False)
    supply.grid(alpha=0.3)

    # LOGIC
    swing = max(float(max(values[name].max() for name in LOGIC)), 1e-3)
    offsets = [1.5 * swing * (len(LOGIC) - 1 - number) for number in range(len(LOGIC))]
    for offset, name in zip(offsets, LOGIC):
        logic.plot(ms, values[name] + offset, color="tab:green")
    logic.set_yticks([offset + 0.5 * swing for offset in offsets], LOGIC)
    logic.tick_params(axis="y", length=0)
    logic.grid(axis="x", alpha=0.3)

    # LOAD
    load.plot(ms, values["iload"] * 1e6, color="tab:red")
    load.set_ylabel("load (µA)")
    load.set_xlabel("time (ms)")
    load.grid(alpha=0.3)

    figure.savefig(png_path, dpi=110)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    try:
        plot(sys.argv[1], sys.argv[2])
    except (MeasureError, OSError) as error:
        sys.exit(f"plot_burst: {error}")
