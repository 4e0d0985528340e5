"""Coil cases of the quadrature bench and the nominal sample"""

import pytest

import quad
import sim

MODEL = """* coil
.subckt coil_pi a b scale_l=1 scale_q=1
lcoil a mid {2.45n * scale_l}
rseries mid b {30.788 * scale_l / (coil_q * scale_q)}
rparallel a b {123.15 * scale_l * coil_q * scale_q}
cend_a a 0 18f
cend_b b 0 18f
.ends coil_pi
"""
OSCILLATOR = """.subckt qvco ip in qp qn
xcoil_i ip in coil_pi
xcoil_q qp qn coil_pi
.ends qvco
"""
ELEMENTS = [("l", "lcoil", "inductance"), ("r", "rseries", "resistance"), ("r", "rparallel", "resistance"),
            ("c", "cend_a", "capacitance"), ("c", "cend_b", "capacitance")]
NOMINAL = {"lcoil": 2.45e-9, "rseries": 3.0788, "rparallel": 1231.5, "cend_a": 18e-15, "cend_b": 18e-15}
CASES = {"plus": (1.002, 1.02), "minus": (0.998, 0.98)}


def values(scale_l, scale_q):
    return {"lcoil": 2.45e-9 * scale_l, "rseries": 3.0788 * scale_l / scale_q, "rparallel": 1231.5 * scale_l * scale_q,
            "cend_a": 18e-15, "cend_b": 18e-15}


def log(cases=CASES, device=None, stops=None, skip=()):
    """A run log as ngspice 45 prints it, with the Q coil given DEVICE's values (the reference's by default)."""
    lines = ["Circuit: * quad_reverse", ""]
    for index in range(len(cases) if stops is None else stops):
        lines.append(f"{index + 11}: condition met: stop  when time > {16.5e-9 + index * 10e-9:g}")
    lines.append("coil case nominal")
    lines += [f"@{kind}.xq.xcoil_q.{name}[{parameter}] = {NOMINAL[name]:.10e}" for kind, name, parameter in ELEMENTS]
    for case, scales in cases.items():
        reference = values(*scales)
        taken = device(case, reference) if device else reference
        lines.append(f"coil case {case}")
        for kind, name, parameter in ELEMENTS:
            if (case, name) in skip:
                continue
            lines.append(f"@{kind}.xq.xcoil_q.{name}[{parameter}] = {taken[name]:.10e}")
            lines.append(f"@{kind}.xcoil_case_{case}.{name}[{parameter}] = {reference[name]:.10e}")
    return "\n".join(lines) + "\n"


def test_coil_elements_of_the_model():
    print("every element of coil_pi with its value parameter")
    assert quad.coil_elements(MODEL, OSCILLATOR) == ELEMENTS


def test_coil_elements_of_the_project_model():
    print("the project's coil and oscillator")
    model = (sim.ROOT / "spice" / "coil_pi.spice").read_text()
    oscillator = (sim.ROOT / "spice" / "qvco.spice").read_text()
    kinds = [kind for kind, _, _ in quad.coil_elements(model, oscillator)]
    assert kinds.count("l") == 1


@pytest.mark.parametrize("model, oscillator", [
    (MODEL.replace(" scale_l=1 scale_q=1", ""), OSCILLATOR),
    (MODEL.replace(" scale_q=1", ""), OSCILLATOR),
    (MODEL.replace("cend_b b 0 18f", "dend b 0 dmodel"), OSCILLATOR),
    (MODEL.replace("lcoil a mid {2.45n * scale_l}", "rcoil a mid 1"), OSCILLATOR),
    (MODEL.replace(".ends coil_pi", ""), OSCILLATOR),
    ("", OSCILLATOR),
    (MODEL, OSCILLATOR.replace("xcoil_q qp qn coil_pi", "xcoil_q qp qn coil_pi scale_l=1.002")),
    (MODEL, OSCILLATOR + "xcoil_q qp qn coil_pi\n"),
])
def test_coil_elements_refuse(model, oscillator):
    with pytest.raises(ValueError):
        quad.coil_elements(model, oscillator)


def test_coil_control_stops_and_copies_each_case():
    print("a stop at the start and after each case but the last, then the case's values")
    before, after = quad.coil_control(CASES, ELEMENTS, 16.5e-9)
    assert before == ["stop when time > 1.65e-08"]
    assert [line for line in after if line.startswith("stop")] == ["stop when time > 2.65e-08"]
    assert after.count("resume") == 2 and after.count("delete all") == 2
    assert "alter @l.xq.xcoil_q.lcoil[inductance] = @l.xcoil_case_minus.lcoil[inductance]" in after
    assert after.index("echo coil case plus") < after.index("stop when time > 2.65e-08") < after.index("echo coil case minus")
    assert after[-1] == "resume"


def test_coil_references():
    text = quad.coil_references(CASES)
    assert "xcoil_case_plus coil_case_plus 0 coil_pi scale_l=1.002 scale_q=1.02" in text
    assert "xcoil_case_minus coil_case_minus 0 coil_pi scale_l=0.998 scale_q=0.98" in text
    assert quad.coil_references({}) == ""


def test_check_coil_log_passes_a_good_log():
    print("a log whose Q coil took every case's values")
    quad.check_coil_log(log(), CASES, ELEMENTS)


@pytest.mark.parametrize("text", [
    log(stops=1),
    log(stops=3),
    log(device=lambda case, reference: {**reference, "rseries": reference["rseries"] * 1.001} if case == "minus" else reference),
    log(device=lambda case, reference: NOMINAL),
    log(skip={("plus", "rparallel")}),
    log(cases={"plus": CASES["plus"]}),
    log().replace("coil case minus", "coil case plus"),
    log().replace("coil case nominal\n", ""),
    log().replace("2.4549000000e-09", "2.45490O0000e-09"),
    "",
])
def test_check_coil_log_refuses(text):
    with pytest.raises(ValueError):
        quad.check_coil_log(text, CASES, ELEMENTS)


def test_check_coil_log_refuses_a_reference_without_the_scale():
    print("a reference coil that ignored scale_l, so the Q coil kept its inductance")
    same = log(device=lambda case, reference: {**reference, "lcoil": NOMINAL["lcoil"]})
    same = same.replace(f"{values(*CASES['plus'])['lcoil']:.10e}", f"{NOMINAL['lcoil']:.10e}")
    same = same.replace(f"{values(*CASES['minus'])['lcoil']:.10e}", f"{NOMINAL['lcoil']:.10e}")
    with pytest.raises(ValueError):
        quad.check_coil_log(same, CASES, ELEMENTS)


HEADER = """* tt sample 8
.param MC_MM_SWITCH={switch}
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.option seed={seed} 
.temp 27
"""


def test_header_seed_of_a_sample_and_the_nominal():
    print("seed 8 and the nominal sample, as signoff sets them")
    assert sim.header_seed("8", HEADER.format(switch=1, seed=8)) == 8
    assert sim.header_seed("80001", HEADER.format(switch=1, seed=80001)) == 80001
    assert sim.header_seed("", HEADER.format(switch=0, seed=1)) is None


@pytest.mark.parametrize("seed, header", [
    ("", HEADER.format(switch=1, seed=8)),
    ("8", HEADER.format(switch=0, seed=8)),
    ("8", HEADER.format(switch=1, seed=80001)),
    ("8", HEADER.format(switch=1, seed=8).replace(".option seed=8 \n", "")),
    ("8", HEADER.format(switch=1, seed=8).replace(".param MC_MM_SWITCH=1\n", "")),
    ("8", HEADER.format(switch=1, seed=8) + ".param MC_MM_SWITCH=1\n"),
    ("", HEADER.format(switch="x", seed=1)),
    ("0", HEADER.format(switch=1, seed=0)),
    ("-8", HEADER.format(switch=1, seed=-8)),
    ("eight", HEADER.format(switch=1, seed="eight")),
    (" 8", HEADER.format(switch=1, seed=8)),
    ("", ""),
])
def test_header_seed_refuses(seed, header):
    with pytest.raises(ValueError):
        sim.header_seed(seed, header)


def test_sample_seed_reads_the_environment(tmp_path, monkeypatch):
    print("the seed from the environment and the header that signoff hands the bench")
    header = tmp_path / "header.spice"
    header.write_text(HEADER.format(switch=1, seed=8))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_SEED", "8")
    assert sim.sample_seed() == 8
    monkeypatch.delenv("SIGNOFF_SEED")
    with pytest.raises(sim.SimulationError):
        sim.sample_seed()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    with pytest.raises(sim.SimulationError):
        sim.sample_seed()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(sim.SimulationError):
        sim.sample_seed()
