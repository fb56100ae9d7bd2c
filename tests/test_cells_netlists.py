import itertools
from pathlib import Path

import pytest

from odspreadbench import characterise, kit, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
SUPPLY = 1.8

# input ramp, 0.1 ns from 20 to 80 %
RAMP = 0.1e-9 / 0.6
LOAD = 5e-15

# output, function, ports and (model, w) of each device in order
CELLS = {
    "sky130_fd_sc_hd__inv_4": ("Y", lambda a: not a, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                               [(NFET, 0.65)] * 4 + [(PFET, 1.0)] * 4),
    "sky130_fd_sc_hd__nor2_1": ("Y", lambda a, b: not (a or b), ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"),
                                [(NFET, 0.65)] * 2 + [(PFET, 1.0)] * 2),
    "sky130_fd_sc_hd__a21oi_1": ("Y", lambda a1, a2, b1: not ((a1 and a2) or b1), ("A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"),
                                 [(NFET, 0.65)] * 3 + [(PFET, 1.0)] * 3),
    "sky130_fd_sc_hd__mux2_1": ("X", lambda a0, a1, s: (a0 and not s) or (a1 and s), ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"),
                                [(NFET, 0.42), (PFET, 0.42)] * 5 + [(NFET, 0.65), (PFET, 1.0)]),
}

# flat equivalents written from the specification, on the deck's nets
FLAT = {
    "sky130_fd_sc_hd__nor2_1": [
        f"xpa stack in_a vpwr vpwr {PFET} w=1 l=0.15",
        f"xpb out in_b stack vpwr {PFET} w=1 l=0.15",
        f"xna out in_a vgnd vgnd {NFET} w=0.65 l=0.15",
        f"xnb out in_b vgnd vgnd {NFET} w=0.65 l=0.15",
    ],
    "sky130_fd_sc_hd__a21oi_1": [
        f"xpa1 inner in_a1 vpwr vpwr {PFET} w=1 l=0.15",
        f"xpa2 inner in_a2 vpwr vpwr {PFET} w=1 l=0.15",
        f"xpb1 out in_b1 inner vpwr {PFET} w=1 l=0.15",
        f"xna1 out in_a1 stack vgnd {NFET} w=0.65 l=0.15",
        f"xna2 stack in_a2 vgnd vgnd {NFET} w=0.65 l=0.15",
        f"xnb1 out in_b1 vgnd vgnd {NFET} w=0.65 l=0.15",
    ],
    "sky130_fd_sc_hd__mux2_1": [
        *(f"x{kind}{node} {node}b in_{pin} {rail} {rail} {model} w=0.42 l=0.15"
          for node, pin in (("s", "s"), ("a0", "a0"), ("a1", "a1"))
          for kind, rail, model in (("n", "vgnd", NFET), ("p", "vpwr", PFET))),
        f"xnt0 a0b sb m vgnd {NFET} w=0.42 l=0.15",
        f"xpt0 a0b in_s m vpwr {PFET} w=0.42 l=0.15",
        f"xnt1 a1b in_s m vgnd {NFET} w=0.42 l=0.15",
        f"xpt1 a1b sb m vpwr {PFET} w=0.42 l=0.15",
        f"xnx out m vgnd vgnd {NFET} w=0.65 l=0.15",
        f"xpx out m vpwr vpwr {PFET} w=1 l=0.15",
    ],
}


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    return kit.write_models(tmp_path_factory.mktemp("models"))["nominal"]


def cell_lines(name: str) -> list[str]:
    output, _, ports, _ = CELLS[name]
    nets = [characterise.SUPPLIES.get(port, "out" if port == output else f"in_{port.lower()}") for port in ports]
    return [f'.include "{ROOT / "cells" / f"{name}.spice"}"', f"xdut {' '.join(nets)} {name}"]


def inputs(name: str) -> list[str]:
    output, _, ports, _ = CELLS[name]
    return [port for port in ports if port not in characterise.SUPPLIES and port != output]


def simulate(folder: Path, models: Path, title: str, circuit: list[str], control: list[str]) -> dict[str, float]:
    text = "\n".join([f"* {title}", f'.include "{models}"', ".temp 25", f"vpwr vpwr 0 {SUPPLY}", "vgnd vgnd 0 0",
                      *circuit, ".control", *control, ".endc", ".end", ""])
    [values] = spice.run([spice.Job(title, text)], folder, workers=1, quiet=True)
    return values


def delays(folder: Path, models: Path, pins: list[str], circuit: list[str], moving: str, levels: dict[str, int],
           measures: dict[str, tuple[str, str]], load: float = LOAD) -> dict[str, float]:
    """Delays from 50 % of a ramp on one input to 50 % of out, the other inputs held; measures maps a label to its input and output edge."""
    sources = []
    for pin in pins:
        if pin == moving:
            sources.append(f"v{pin.lower()} in_{pin.lower()} 0 pulse(0 {SUPPLY} 20p {RAMP:.6g} {RAMP:.6g} 1n 4n)")
        else:
            sources.append(f"v{pin.lower()} in_{pin.lower()} 0 {SUPPLY * levels[pin]}")
    half = SUPPLY / 2
    lines = [f"meas tran {label} trig v(in_{moving.lower()}) val={half} {into}=1 targ v(out) val={half} {out}=1"
             for label, (into, out) in measures.items()]
    values = simulate(folder, models, f"delays from {moving}", [*sources, *circuit, f"cload out 0 {load:.6g}"],
                      ["tran 1p 2.4n 0 1p", *lines])
    assert set(measures) <= set(values), values
    return {label: values[label] for label in measures}


# netlists as read

@pytest.mark.parametrize("name", list(CELLS))
def test_netlist_reads_with_the_twin_ports_and_sizes(name):
    _, _, ports, devices = CELLS[name]
    read_ports, read_devices, sizes = characterise.read_sized_netlist(ROOT / "cells" / f"{name}.spice", name)
    assert read_ports == ports
    assert [model for _, model in read_devices] == [model for model, _ in devices]
    assert list(sizes) == [(w, 0.15) for _, w in devices]
    assert all(instance.startswith("x") for instance, _ in read_devices)
    assert len({instance for instance, _ in read_devices}) == len(devices)


def test_missing_and_stray_device_netlists_fail(tmp_path):
    with pytest.raises(characterise.CellError, match="missing"):
        characterise.read_sized_netlist(tmp_path / "sky130_fd_sc_hd__nor2_1.spice", "sky130_fd_sc_hd__nor2_1")
    with pytest.raises(characterise.CellError, match="stands outside"):
        characterise.read_sized_netlist(CASES / "stray_device_netlist.spice", "sky130_fd_sc_hd__nor2_1")


# static levels

@pytest.mark.parametrize("name", list(CELLS))
def test_every_input_combination_reaches_its_rail(tmp_path, models, name):
    _, function, _, _ = CELLS[name]
    pins = inputs(name)
    combinations = list(itertools.product((0, 1), repeat=len(pins)))
    control = []
    for number, levels in enumerate(combinations):
        control += [f"alter v{pin.lower()} dc = {SUPPLY * level}" for pin, level in zip(pins, levels)]
        control += ["op", f"let level{number} = v(out)", f"print level{number}"]
    sources = [f"v{pin.lower()} in_{pin.lower()} 0 0" for pin in pins]
    values = simulate(tmp_path, models, f"{name} levels", [*sources, *cell_lines(name)], control)
    for number, levels in enumerate(combinations):
        expected = SUPPLY * function(*levels)
        assert abs(values[f"level{number}"] - expected) < 0.01 * SUPPLY, (dict(zip(pins, levels)), values[f"level{number}"])


# nominal delays

def test_inv_4_into_four_loads_matches_inv_1(tmp_path, models):
    edges = {"fall": ("rise", "fall"), "rise": ("fall", "rise")}
    one = delays(tmp_path / "one", models, ["A"], [
        f'.include "{ROOT / "cells" / "sky130_fd_sc_hd__inv_1.spice"}"',
        "xdut in_a vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__inv_1",
    ], "A", {}, edges)
    four = delays(tmp_path / "four", models, ["A"], cell_lines("sky130_fd_sc_hd__inv_4"), "A", {}, edges, 4 * LOAD)

    # four fingers of inv_1's devices into four loads are inv_1 scaled, so only solver rounding may part them;
    # a missing finger makes it 15 % slower and inv_1's rise and fall differ by 37 %
    assert four["fall"] == pytest.approx(one["fall"], rel=0.01)  # measured 54.04 ps against 54.04 ps
    assert four["rise"] == pytest.approx(one["rise"], rel=0.01)  # measured 73.85 ps against 73.85 ps


RISE_AND_FALL = {"rise": ("fall", "rise"), "fall": ("rise", "fall")}


# the flat copy has the same devices, so it agrees to the last digit; reversing the twin's series order moves
# the nor2 rise by 7 % and the a21oi rise by 11 %, and in every case rise and fall differ by 39 % or more
@pytest.mark.parametrize("name, moving, levels, measures, measured", [
    ("sky130_fd_sc_hd__nor2_1", "A", {"B": 0}, RISE_AND_FALL, {"rise": 116.99e-12, "fall": 62.22e-12}),
    ("sky130_fd_sc_hd__a21oi_1", "B1", {"A1": 1, "A2": 0}, RISE_AND_FALL, {"rise": 121.92e-12, "fall": 56.44e-12}),
    ("sky130_fd_sc_hd__mux2_1", "A0", {"A1": 0, "S": 0}, {"rise": ("rise", "rise"), "fall": ("fall", "fall")},
     {"rise": 116.50e-12, "fall": 170.23e-12}),
    ("sky130_fd_sc_hd__mux2_1", "S", {"A0": 1, "A1": 0}, {"fall": ("rise", "fall")}, {"fall": 149.03e-12}),
    ("sky130_fd_sc_hd__mux2_1", "S", {"A0": 0, "A1": 1}, {"rise": ("rise", "rise")}, {"rise": 107.07e-12}),
])
def test_delay_matches_the_flat_equivalent(tmp_path, models, name, moving, levels, measures, measured):
    cell = delays(tmp_path / "cell", models, inputs(name), cell_lines(name), moving, levels, measures)
    flat = delays(tmp_path / "flat", models, inputs(name), FLAT[name], moving, levels, measures)
    for label in measures:
        assert cell[label] == pytest.approx(flat[label], rel=0.01), label  # measured 0.0 %
        assert cell[label] == pytest.approx(measured[label], rel=0.05), label  # the table's measured figure, against a slip shared by both
