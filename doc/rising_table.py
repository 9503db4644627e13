"""README's table of the rising rows, from a signoff run's spec folder and the configuration.

make datasheet rewrites the whole results table only from a run that signed off, so while rows stay
open this table gives the rising rows of the last CI run on their own."""
import csv
import sys
import tomllib
from pathlib import Path

EXTRA = ("direction_fast",)


def limit(spec):
    parts = []
    if spec.get("min") is not None:
        parts.append(f"at least {spec['min']:g}")
    if spec.get("max") is not None:
        parts.append(f"at most {spec['max']:g}")
    unit = spec.get("unit", "")
    return ", ".join(parts) + (f" {unit}" if unit else "")


def main(spec_folder, config):
    values = {}
    with open(Path(spec_folder) / "values.csv") as file:
        for row in csv.DictReader(file):
            values.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    specs = tomllib.loads(Path(config).read_text()).get("spec", [])
    print("| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples |")
    print("|---|---|---|---|---|---|")
    for spec in specs:
        name = spec["name"]
        if not (name.endswith("_rising") or name.endswith("_rising_stretch") or name in EXTRA):
            continue
        found = values.get(name, [])
        if not found:
            continue
        cells = [", ".join(f"{value:.4g}" for where, value in found if where == corner)
                 for corner in ("tt", "ss_cold", "ff_hot")]
        samples = [value for where, value in found if "sample" in where]
        spread = f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)} tt samples)" if samples else ""
        about = spec.get("about", name)
        label = about[0].upper() + about[1:] + (" (stretch)" if spec.get("stretch") else "")
        print(f"| {label} | {limit(spec)} | " + " | ".join(cells) + f" | {spread} |")


if __name__ == "__main__":
    main(*sys.argv[1:3])
