"""Trim codes for the transistor benches: the logic calibrates on the chain model of the corner."""

from pathlib import Path

from mimet import chain

MODEL_FILE = "chain_model.json"


class CodeError(RuntimeError):
    pass


def calibrate(model_path, workdir):
    """The logic's calibration on a model file; CodeError unless it ends in DONE."""
    from mimet import logic

    result = logic.calibrate(model_path, workdir)
    if result.get("status") != "done":
        raise CodeError(f"calibration on the chain model {model_path} ended in FAIL, cause {result.get('cause')}")
    return result


def find_codes(corner, header, netlist, workdir):
    """Characterise the chain at the corner, then run the logic on it.

    Returns the logic's codes and halves, the model's VDRV and the path of the model file.
    """
    workdir = Path(workdir)
    model = chain.characterize(corner, header, netlist, workdir / "chain", read_span=chain.SHORT_READ_SPAN,
                               kick_span=chain.SHORT_KICK_SPAN)
    model_path = workdir / MODEL_FILE
    model.to_json(model_path)
    codes = dict(calibrate(model_path, workdir))
    codes.update(vdrv_mv=1e3 * model.vdrv, model=str(model_path), model_cpu_s=model.figures.get("cpu_s"))
    return codes
