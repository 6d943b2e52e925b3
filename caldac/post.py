# ==============================================================================
# post.py : figures of the whole and step benches
# ==============================================================================

import argparse
import hashlib
import json
import os
import pathlib
import sys

from caldac import measure

MEASURES = {"whole": measure.conversion, "step": measure.settling}


def load_meta(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file (run make stimuli)")
    try:
        meta = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise measure.MeasureError(f"{path}: {error}") from None

    # the fragment beside the metadata must be the one it was written with
    fragment = path.with_suffix(".spice")
    if fragment.is_file() and "fragment_sha256" in meta:
        digest = hashlib.sha256(fragment.read_bytes()).hexdigest()
        if digest != meta["fragment_sha256"]:
            raise measure.MeasureError(f"{fragment} does not match {path}")
    return meta


def run(bench, data_path, meta_path):
    meta = load_meta(meta_path)
    if meta.get("bench") != bench:
        raise measure.MeasureError(f"{meta_path} describes bench "
                                   f"{meta.get('bench')!r}, not {bench!r}")
    if bench == "step":
        return step_figures(data_path, meta)
    data = measure.read_wrdata(data_path, ["i_outp", "i_outn"])
    return MEASURES[bench](data, meta)


def step_figures(data_path, meta):
    """Settling on the load's own current, and the pin reading beside it."""
    data = measure.read_wrdata(data_path, ["i_outp", "i_outn",
                                           "i_pinp", "i_pinn"])
    figures = measure.settling(data, meta)

    # The ammeter current alternates under trapezoidal integration, so the
    # pin reading is kept for comparison and has no row.
    pin = {"time": data["time"], "i_outp": data["i_pinp"],
           "i_outn": data["i_pinn"]}
    figures["settle_pin_ns"] = measure.settling(pin, meta)["settle_ns"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m caldac.post")
    parser.add_argument("bench", choices=sorted(MEASURES))
    parser.add_argument("--data", help="wrdata file, default "
                        "$SIGNOFF_DIR/BENCH_out.txt")
    parser.add_argument("--meta", help="metadata, default "
                        "build/stimulus/BENCH.json")
    args = parser.parse_args(argv)

    data_path = args.data
    if data_path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: SIGNOFF_DIR is not set and --data was not given",
                  file=sys.stderr)
            return 2
        data_path = pathlib.Path(folder) / f"{args.bench}_out.txt"
    meta_path = args.meta or f"build/stimulus/{args.bench}.json"

    try:
        figures = run(args.bench, data_path, meta_path)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
