import pytest

from cestune.sizing import bias, bias_check, request

PORTS = ("iref vbias vcc gnd nf_code[3] nf_code[2] nf_code[1] nf_code[0] gain_code[3] gain_code[2] gain_code[1] "
         "gain_code[0] ibias1 ibias2")
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd"}

SUBCIRCUIT = """* two devices
.subckt pair a b gnd
XMone a b mid gnd sg13_lv_nmos w=1u l=1u ng=1 m=1
XMtwo mid mid b b sg13_lv_pmos w=1u l=1u ng=1 m=2
XRload a gnd gnd rppd w=0.5u l=2u b=0 ps=0.18u
.ends pair
"""
TERMINALS = {"xmone": ("top", "bottom", "x.mid", "0"), "xmtwo": ("x.mid", "x.mid", "bottom", "bottom")}


@pytest.fixture(scope="module")
def design():
    return bias.design_bias(request.read(None), [3.0, 2.8, 2.3, 2.6], [3.2, 2.5, 1.5, 2.8], 16, 16)


def instances(text):
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    return [line.split() for line in lines if not line.startswith(".")]


def test_template_ports_and_devices(design):
    text = bias_check.render(design)
    assert f".subckt bias {PORTS}" in text
    assert text.rstrip().endswith(".ends bias")
    for fields in instances(text):
        assert fields[0].startswith("X")
        positional = [field for field in fields if "=" not in field]
        assert positional[-1] in KIT
    mos = [fields for fields in instances(text) if "sg13_lv" in " ".join(fields)]
    assert all(any(field.startswith("m=") for field in fields) for fields in mos)


def test_template_bits_follow_the_weights(design):
    text = bias_check.render(design)
    for k, stage, code in ((1, "one", "nf_code"), (2, "two", "gain_code")):
        entry = design[f"stage_{stage}"]
        for bit, weight in enumerate(entry["bits"]):
            lines = {fields[0]: fields for fields in instances(text)}
            assert f"m={weight}" in lines[f"XMunit{k}_{bit}"]
            assert lines[f"XMswitch{k}_{bit}"][2] == f"{code}[{bit}]"
            assert lines[f"XMcascode{k}_{bit}"][1:5] == [f"diode{k}", "vbias", f"dac{k}_{bit}", "gnd"]
        output = lines[f"XMPout{k}"]
        assert output[1:5] == [f"ibias{k}", f"diode{k}", "vcc", "vcc"]
        assert f"m={entry['pmos_output']['m']}" in output
        assert lines[f"XRbleed{k}"][1:3] == [f"diode{k}", "gnd"]


def test_no_cascode_or_dac_device_touches_vcc(design):
    terminals = bias_check.mos_terminals(bias_check.render(design))
    for device, nodes in terminals.items():
        if device.startswith(("xmunit", "xmswitch", "xmcascode", "xmndiode")):
            assert "vcc" not in nodes


def test_terminals_of_a_subcircuit():
    assert bias_check.mos_terminals(SUBCIRCUIT, "x", ["top", "bottom", "0"]) == TERMINALS


@pytest.mark.parametrize("text, message", [
    ("XMone a b c sg13_lv_nmos w=1u\n", "no single .subckt"),
    (".subckt empty a\nXRone a 0 0 rppd w=1u\n.ends empty\n", "no sg13_lv device"),
    (".subckt odd a\nXMone a a sg13_lv_nmos w=1u\n.ends odd\n", "2 terminals"),
])
def test_terminals_of_a_bad_subcircuit_raise(text, message):
    with pytest.raises(bias_check.CheckError, match=message):
        bias_check.mos_terminals(text)


def output(top, bottom, mid):
    return f"""Circuit: pair
v(top) = {top}
v(bottom) = {bottom}
v(x.mid) = {mid}
"""


def test_reader_takes_the_node_voltages():
    assert bias_check.node_voltages(output("1.25e+00", "3.0e-01", "6.5e-01")) == {
        "top": 1.25, "bottom": 0.3, "x.mid": 0.65}


def test_stress_is_the_largest_pair():
    stress = bias_check.terminal_stress(bias_check.node_voltages(output(1.25, 0.3, 0.65)), TERMINALS)
    assert stress["xmone"] == (pytest.approx(1.25), ("top", "0"))
    assert stress["xmtwo"] == (pytest.approx(0.35), ("x.mid", "bottom"))


@pytest.mark.parametrize("top, accepted", [(1.32, True), (1.3201, False), (-1.3201, False), (-1.32, True)])
def test_stress_limit(top, accepted):
    stress = bias_check.terminal_stress(bias_check.node_voltages(output(top, 0.0, 0.0)), TERMINALS)
    if accepted:
        assert bias_check.worst_stress(stress)[1] == pytest.approx(1.32)
    else:
        with pytest.raises(bias_check.CheckError, match="xmone sees 1.3201 V between top and"):
            bias_check.worst_stress(stress)


@pytest.mark.parametrize("top, mid, device", [(1.1, 0.9, "xmfirst"), (0.9, 1.1, "xmsecond")])
def test_worst_device_in_both_orders(top, mid, device):
    terminals = {"xmfirst": ("top", "0", "0", "0"), "xmsecond": ("x.mid", "0", "0", "0")}
    stress = bias_check.terminal_stress(bias_check.node_voltages(output(top, 0.0, mid)), terminals)
    assert bias_check.worst_stress(stress)[0] == device


@pytest.mark.parametrize("text, message", [
    ("v(top) = 1.2.5\nv(bottom) = 0.3\n", "not a number"),
    ("v(top) = nan\n", "is nan"),
    ("Error: no such vector top\n", "no node voltage"),
    ("", "no node voltage"),
])
def test_garbled_output_raises(text, message):
    with pytest.raises(bias_check.CheckError, match=message):
        bias_check.node_voltages(text)


def test_missing_terminal_voltage_raises():
    voltages = bias_check.node_voltages("v(top) = 1.0\nv(bottom) = 0.3\n")
    with pytest.raises(bias_check.CheckError, match="no voltage of x.mid"):
        bias_check.terminal_stress(voltages, TERMINALS)


def test_no_device_to_judge_raises():
    with pytest.raises(bias_check.CheckError, match="no device"):
        bias_check.worst_stress({})
