"""Bit-by-bit link model built from the corner's transmitter block decks and the ladder's network."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mimet.link import farend, model
from mimet.link.eyes import EyeError
from mimet.link.farend import FarEndError
from mimet.link.model import JITTER_PS, ModelError, Terms, aggressor_start
from mimet.link.tx import TxError

__all__ = ["BlockError", "ModelError", "Terms", "aggressor_start", "train", "model_error_pct", "JITTER_PS"]

# every way a block deck or the model can fail
BlockError = (FarEndError, TxError, EyeError)


def train(corner, header, netlist, workdir, codes, parents=None):
    """Measure the corner's terms, then train the post code and each aggressor's delay."""
    workdir = Path(workdir)
    terms, extra = farend.measure(corner, header, netlist, workdir, codes, parents)

    # kept as a record of the run; no bench reads it back
    terms.to_json(workdir / "terms.json")
    result = model.train(terms)
    return {"result": result, "terms": terms, "driver_noise_v": extra["driver_noise_v"]}


@dataclass
class Comparison:
    error_pct: float
    model_mv: float
    transistor_mv: float
    model_waveform: tuple


def model_error_pct(terms, stimulus, waveform, post_k, t_aggressors, lead_in, count):
    """The model run on the lane's own victim bits, aggressor streams and launches, against the
    transistor waveform, both measured by the lane's eye code."""
    t, v = (np.asarray(x, dtype=float) for x in waveform)
    if abs(stimulus.t_first_bit - terms.t_first_bit) > 1e-15:
        raise ModelError(f"the lane's first bit at {stimulus.t_first_bit:.4g} s is not the "
                         f"model's {terms.t_first_bit:.4g} s")
    streams = {"a1": (stimulus.aggressor1, t_aggressors["a1"]), "a2": (stimulus.aggressor2, t_aggressors["a2"])}
    model_t, model_v = model.lane_wave(terms, post_k, stimulus.victim, streams, t[-1])
    transistor = model.measured_eye(t, v, stimulus.t_first_bit, stimulus.victim, lead_in, count)[0]
    predicted = model.measured_eye(model_t, model_v, stimulus.t_first_bit, stimulus.victim, lead_in, count)[0]
    return Comparison(model.error_pct(predicted * 1e3, transistor * 1e3), predicted * 1e3,
                      transistor * 1e3, (model_t, model_v))
