"""Bench model: block decks of the corner, training and the long-run eye of the link model."""

import argparse
import resource
import sys
from pathlib import Path

from mimet import codes as calibration
from mimet import spice
from mimet.corner import Corner, signoff_files
from mimet.link import BlockError, ModelError, figures, train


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
    except (calibration.CodeError, BlockError, ModelError, spice.SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    terms = trained["terms"]
    print(f"post_k = {trained['post_k']}")
    print(f"aggressor_delay_ui = {trained['aggressor_delay_ui']:.4f}")
    print(f"eye_height_mv = {trained['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {trained['eye_width_ui']:.4f}")
    print(f"log10_ber = {trained['log10_ber']:.1f}")
    print(f"noise_mv = {trained['noise_mv']:.2f}")
    print(f"jitter_ps = {trained['jitter_ps']:.2f}")
    print(f"far_end_swing_mv = {terms.swing[0] * 1e3:.1f}")
    print(f"victim_launch_ps = {terms.victim_launch * 1e12:.2f}")
    print(f"aggressor_launch_ps = {terms.aggressor_launch * 1e12:.2f}")
    print(f"far_delay_ps = {terms.far_delay * 1e12:.2f}")
    print(f"tail_line_error_pct = {terms.line_tail_error_pct:.2f}")
    for k, height in enumerate(trained["heights_by_code"]):
        print(f"eye_k{k}_mv = {height:.2f}")
    for j, height in enumerate(trained["heights_by_delay"]):
        print(f"eye_delay{j}_mv = {height:.2f}")

    folder = args.plots or workdir
    folder.mkdir(parents=True, exist_ok=True)
    run = (f"bench model at {corner.name} (model), codes {codes['pu_code']}/{codes['pd_code']}, "
           f"PRBS15 victim")
    figures.training_plot(trained["heights_by_code"], trained["post_k"],
                          folder / f"link_training_{corner.name}.png",
                          f"post code training, {run}")
    offset, curve = trained["bathtub"]
    figures.bathtub_plot(offset, curve, folder / f"link_bathtub_{corner.name}.png",
                         f"estimate at k = {trained['post_k']}, {trained['noise_mv']:g} mV rms noise and "
                         f"{trained['jitter_ps']:g} ps rms jitter\n{run}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
