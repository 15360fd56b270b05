"""Bench model: block decks of the corner, training, and the worst-case, statistical and long-run eyes."""

import argparse
import math
import resource
import sys
from pathlib import Path

from mimet import codes as calibration
from mimet import spice
from mimet.corner import Corner, signoff_files
from mimet.link import JITTER_PS, BlockError, ModelError, figures, model, train

MISMATCH_CORNER = "ss"


def parse_codes(text):
    try:
        pu, pd, trim = (int(x) for x in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError("codes are PU,PD,CMP_TRIM") from None
    return {"pu_code": pu, "pd_code": pd, "cmp_trim": trim}


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimet.link")
    parser.add_argument("--codes", type=parse_codes,
                        help="PU,PD,CMP_TRIM for development runs, in place of the logic's search")
    parser.add_argument("--plots", type=Path, help="folder for the training and bathtub PNGs")
    args = parser.parse_args(argv)

    corner = Corner.from_env("model")
    header, netlist, workdir = signoff_files("model")

    try:
        if args.codes is not None:
            codes = args.codes
            print("model: codes given on the command line, not a sign-off result", file=sys.stderr)
        else:
            codes = calibration.find_codes(corner, header, netlist, workdir / "codes")
        for key in ("pu_code", "pd_code", "cmp_trim"):
            print(f"{key} = {codes[key]}")

        trained = train(corner, header, netlist, workdir / "link", codes)
    except (calibration.CodeError, ModelError, spice.SimulationError, *BlockError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    terms, result = trained["terms"], trained["result"]
    print(f"post_k = {result.post_k}")
    for name, delay in result.delays_ui.items():
        print(f"aggressor_delay_{name}_ui = {delay:.4f}")
    print(f"eye_height_mv = {result.eye_height_mv:.2f}")
    print(f"eye_width_ui = {result.eye_width_ui:.4f}")
    print(f"worst_case_height_mv = {result.worst_case_mv:.2f}")
    print(f"worst_case_width_ui = {result.worst_case_width_ui:.4f}")
    print(f"eye_height_1e12_mv = {result.eye_height_1e12_mv:.2f}")
    print(f"eye_width_1e12_ui = {result.eye_width_1e12_ui:.4f}")
    print(f"log10_ber = {result.log10_ber:.1f}")
    print(f"noise_mv = {terms.noise_v * 1e3:.3f}")
    print(f"driver_noise_mv = {trained['driver_noise_v'] * 1e3:.3f}")
    print(f"jitter_ps = {JITTER_PS:.2f}")
    print(f"far_end_swing_mv = {terms.swing[0] * 1e3:.1f}")
    print(f"victim_launch_ps = {terms.victim_launch * 1e12:.2f}")
    print(f"aggressor_launch_ps = {terms.aggressor_launch * 1e12:.2f}")
    print(f"far_delay_ps = {terms.far_delay * 1e12:.2f}")
    # the serializer's phase errors over mismatch, measured once at tt, at the corner that
    # bounds the eye
    if corner.name == MISMATCH_CORNER:
        try:
            offsets, source = model.phase_offsets()
            width = model.mismatch_width(terms, result.post_k, result.delays_ui, offsets)
        except (ModelError, *BlockError) as error:
            print(f"model: no eye width with the phase errors: {error}", file=sys.stderr)
        else:
            print(f"eye_width_mismatch_ui = {width:.4f}")
            print(f"# phase errors of {source}: " + ", ".join(f"{x * 1e12:+.2f} ps" for x in offsets))
    for k, height in enumerate(result.heights_by_code):
        if math.isnan(height):
            print(f"# eye_k{k}_mv: none, the far-end step at post code {k} is "
                  f"{terms.victim(k)[1] * 1e3:+.2f} mV")
        else:
            print(f"eye_k{k}_mv = {height:.2f}")
    for j, height in enumerate(result.heights_by_delay):
        print(f"eye_delay{j}_mv = {height:.2f}")

    folder = args.plots or workdir
    folder.mkdir(parents=True, exist_ok=True)
    run = (f"bench model at {corner.name} (model), codes {codes['pu_code']}/{codes['pd_code']}, "
           f"worst-case eye at each aggressor's worst delay")
    figures.training_plot(result.heights_by_code, result.post_k,
                          folder / f"link_training_{corner.name}.png",
                          f"post code training, {run}")
    offset, curve = result.bathtub
    figures.bathtub_plot(offset, curve, folder / f"link_bathtub_{corner.name}.png", floor=model.RESOLVED_LOG10,
                         title=f"statistical eye at k = {result.post_k}, {terms.noise_v * 1e3:.2f} mV rms noise and "
                               f"{JITTER_PS:g} ps rms jitter, rates below 1e-16 not resolved\n"
                               f"bench model at {corner.name} (model)")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
