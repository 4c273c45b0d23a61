import pytest

from cti.benches import powerdown
from cti.benches.common import BenchError

RECORD = {"spec": {"reference_current_a": 1e-6, "sense_current_max_a": 5e-6}}
VDD = 1.8


def output(supply="2.5e-09", inputs="6e-06", levels=None, drop=None):
    values = {net: 0.0 for net in powerdown.GATE_INPUTS}
    values["pd"] = VDD
    values.update(levels or {})
    lines = [f"measured supply_a {supply}", f"measured inputs_a {inputs}"]
    lines += [f"level {net} {value}" for net, value in values.items() if net != drop]
    return "\n".join(lines) + "\n"


def test_current_in_na():
    assert powerdown.analyse(RECORD, VDD, output())["idd_pd_na"] == pytest.approx(2.5)


@pytest.mark.parametrize("level, passes", [(0.049, True), (0.051, False), (VDD - 0.049, True), (VDD - 0.051, False)])
def test_gate_inputs_within_50_mv_of_a_rail(level, passes):
    text = output(levels={"xdut.c2o": level})
    if passes:
        powerdown.analyse(RECORD, VDD, text)
    else:
        with pytest.raises(BenchError, match="xdut.c2o"):
            powerdown.analyse(RECORD, VDD, text)


@pytest.mark.parametrize("inputs", ["5e-06", "6.01e-06", "0"])
def test_inputs_must_come_from_their_own_supply(inputs):
    with pytest.raises(BenchError):
        powerdown.analyse(RECORD, VDD, output(inputs=inputs))


@pytest.mark.parametrize("text", [
    output(drop="xdut.flb"),
    output(supply="nan"),
    output(supply="two"),
    output().replace("measured supply_a 2.5e-09\n", ""),
    output() + "measured supply_a 1e-9\n",
    output() + "level xdut.t1\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(BenchError):
        powerdown.analyse(RECORD, VDD, text)
