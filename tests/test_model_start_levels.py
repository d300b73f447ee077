"""Rejection of a run that starts from a false operating point"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT / "tools"))
SPEC = importlib.util.spec_from_file_location("model_run", ROOT / "bench" / "model" / "run.py")
model_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_run)

VDD = 1.8
NORMAL = {"v(xclock.xd2sdiv.gn)": VDD, "v(xclock.xd2sout.gn)": VDD,
          "v(xcontrol.xbias.vp)": 0.53, "v(xcontrol.xbias.vpf)": 0.53}


def columns(**changed):
    levels = dict(NORMAL)
    levels.update({f"v({name.replace('__', '.')})": value for name, value in changed.items()})
    return {name: np.full(5, value) for name, value in levels.items()}


def test_a_normal_start_passes():
    model_run.check_start(Path("run.txt"), columns(), VDD)


@pytest.mark.parametrize("node, level", [
    ("xcontrol__xbias__vpf", 4.68e8),
    ("xcontrol__xbias__vp", -0.75),
    ("xclock__xd2sdiv__gn", 259.0),
    ("xclock__xd2sout__gn", VDD + 0.6),
])
def test_a_false_start_is_rejected(node, level):
    with pytest.raises(model_run.BenchError, match=node.replace("__", ".")):
        model_run.check_start(Path("run.txt"), columns(**{node: level}), VDD)


def test_a_level_that_leaves_the_range_only_once_is_rejected():
    levels = columns()
    levels["v(xcontrol.xbias.vpf)"][3] = -0.6
    with pytest.raises(model_run.BenchError, match="-0.6"):
        model_run.check_start(Path("run.txt"), levels, VDD)


def test_a_missing_node_fails():
    levels = columns()
    del levels["v(xcontrol.xbias.vp)"]
    with pytest.raises(model_run.measure.MeasureError, match="vp"):
        model_run.check_start(Path("run.txt"), levels, VDD)
