# ==============================================================================
# model_bench.py : block simulations, then the 31-cell model and its spectrum
# ==============================================================================

import os
import pathlib
import sys
import time

from caldac import characterise, model, spectrum, stream
from caldac.measure import MeasureError

WARMUP  = 1000
SAMPLES = 16000


def seed_from(text):
    """Noise seed of the model: the mismatch sample's, 1 at the nominal run."""
    if not text:
        return 1
    try:
        seed = int(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_SEED {text!r} is not an integer") from None
    return seed % (2 ** 31 - 1) or 1


def folder_from_environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def run(folder):
    start = time.monotonic()
    params, blocks = characterise.characterise(folder / "blocks")
    block_seconds = time.monotonic() - start

    # The same stream before calibration, with every trim at mid code, and
    # after it
    count = WARMUP + SAMPLES
    codes = stream.codes(count)
    seed = seed_from(os.environ.get("SIGNOFF_SEED", ""))
    result = model.run(params, codes, folder / "model", seed, pre=count,
                       calibrate=True, post=count)
    before = spectrum.record_sfdr(result.pre_record, skip=WARMUP)
    after = spectrum.record_sfdr(result.post_record, skip=WARMUP)

    figures = {
        "cal_clocks": result.figures["cal_clocks"],
        "sfdr_dbc": after["sfdr_dbc"],
        "sfdr_precal_dbc": before["sfdr_dbc"],
        "trim_error_all_pct": result.figures["trim_error_all_pct"],
        "spur_mhz": after["spur_hz"] / 1e6,
        "spur_precal_mhz": before["spur_hz"] / 1e6,
        "tone_dbfs": after["tone_dbfs"],
        "range_ends": len(result.range_ends),
        "block_minutes": block_seconds / 60,
        "model_minutes": (time.monotonic() - start - block_seconds) / 60,
    }
    figures.update(blocks)
    return figures


def main():
    try:
        figures = run(folder_from_environment())
    except (characterise.CharacteriseError, model.ModelError,
            MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
