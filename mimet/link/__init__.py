"""Bit-by-bit link model built from the corner's own block decks."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mimet.link import blocks, model
from mimet.link.blocks import BlockError
from mimet.link.model import JITTER_PS, NOISE_MV, ModelError, Terms, aggressor_start

__all__ = ["BlockError", "ModelError", "Terms", "aggressor_start", "train", "model_error_pct",
           "NOISE_MV", "JITTER_PS"]


def train(corner, header, netlist, workdir, codes, parents=None):
    """Measure the corner's terms, train the post code and find the worst aggressor delay."""
    workdir = Path(workdir)
    terms = blocks.measure(corner, header, netlist, workdir, codes, parents)

    # kept as a record of the run; no bench reads it back
    terms.to_json(workdir / "terms.json")
    result = model.train(terms)
    return {
        "post_k": result.post_k,
        "aggressor_delay_ui": result.aggressor_delay_ui,
        "eye_height_mv": result.eye_height_mv,
        "eye_width_ui": result.eye_width_ui,
        "log10_ber": result.log10_ber,
        "noise_mv": NOISE_MV,
        "jitter_ps": JITTER_PS,
        "heights_by_code": result.heights_by_code,
        "heights_by_delay": result.heights_by_delay,
        "bathtub": result.bathtub,
        "terms": terms,
    }


@dataclass
class Comparison:
    error_pct: float
    model_mv: float
    transistor_mv: float
    model_waveform: tuple


def model_error_pct(terms, stimulus, waveform, post_k, t_aggressor, lead_in=None, count=None):
    """The model run on the lane's own victim bits, aggressor streams and launch, against the
    transistor waveform, both measured by the lane's eye code."""
    from mimet import lane

    lead_in = lane.LEAD_IN_BITS if lead_in is None else lead_in
    count = lane.CHECKED_BITS if count is None else count
    t, v = (np.asarray(x, dtype=float) for x in waveform)
    if abs(stimulus.t_first_bit - terms.t_first_bit) > 1e-15:
        raise ModelError(f"the lane's first bit at {stimulus.t_first_bit:.4g} s is not the "
                         f"model's {terms.t_first_bit:.4g} s")
    streams = {"a1": (stimulus.aggressor1, t_aggressor), "a2": (stimulus.aggressor2, t_aggressor)}
    model_t, model_v = model.lane_wave(terms, post_k, stimulus.victim, streams, t[-1])
    transistor = model.measured_eye(t, v, stimulus.t_first_bit, stimulus.victim, lead_in, count)[0]
    predicted = model.measured_eye(model_t, model_v, stimulus.t_first_bit, stimulus.victim,
                                   lead_in, count)[0]
    return Comparison(model.error_pct(predicted * 1e3, transistor * 1e3), predicted * 1e3,
                      transistor * 1e3, (model_t, model_v))
