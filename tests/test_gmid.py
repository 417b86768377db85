"""gm/ID tables and pair sizing against direct ngspice runs."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "gmid"))
import lut  # noqa: E402
import size_pair  # noqa: E402
import sweep  # noqa: E402

CORNER = "tt"
VGS = 0.70


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    """A fresh pair-device table at the typical corner."""
    directory = tmp_path_factory.mktemp("gmid")
    print("sweeping nlvt_l015 at tt", flush=True)
    path = sweep.build(lut.DEVICES["nlvt_l015"], lut.corner(CORNER), directory)
    return lut.Table(path), directory


def direct(directory, fingers, vgs):
    """One device of another width at V_DS = vdd: op values and .ac capacitances."""
    c = lut.corner(CORNER)
    device = lut.DEVICES["nlvt_l015"]
    w = device.finger_um * fingers
    vector = f"@m.xm1.m{device.model}"
    deck = (
        "* direct device\n"
        + lut.kit_header(c)
        + lut.mosfet("XM1", "d", "g", "0", "0", device.model, w, device.l_um, fingers)
        + f"\nVd d 0 dc {c.vdd:g} ac 0\nVg g 0 dc {vgs:g} ac 1\n"
        + ".control\nop\n"
        + f"echo direct $&{vector}[id] $&{vector}[gm] $&{vector}[gds]\n"
        + "ac lin 1 1e6 1e6\n"
        + "let cgg=-imag(i(vg))/(2*pi*1e6)\n"
        + "echo caps $&cgg\n"
        + ".endc\n.end\n"
    )
    log = lut.run_ngspice(deck, Path(directory) / f"direct_{fingers}")
    values = {}
    for line in log.splitlines():
        if line.startswith(("direct ", "caps ")):
            values[line.split()[0]] = [float(x) for x in line.split()[1:]]
    current, gm, gds = values["direct"]
    return w, current, gm, gds, values["caps"][0]


def test_lookups_scale_to_another_width(table):
    lookup, directory = table
    w, current, gm, gds, cgg = direct(directory, 7, VGS)
    print(f"W={w} um: I_D {current:.3e} A, gm {gm:.3e} S, gds {gds:.3e} S, C_gg {cgg:.3e} F", flush=True)
    id_um = lookup.at("id_a_per_um", VGS)
    assert id_um * w == pytest.approx(current, rel=0.05)
    assert lookup.at("gm_id_per_v", VGS) * id_um * w == pytest.approx(gm, rel=0.05)
    assert lookup.at("go_id_per_v", VGS) * id_um * w == pytest.approx(gds, rel=0.10)
    assert lookup.at("cgg_f_per_um", VGS) * w == pytest.approx(cgg, rel=0.05)


def test_table_current_rises_and_ft_is_plausible(table):
    lookup, _ = table
    assert lookup.at("id_a_per_um", 0.8) > 2 * lookup.at("id_a_per_um", 0.6)
    assert 5e9 < lookup.at("ft_hz", 0.8) < 200e9
    # a diode has V_DS = V_GS < vdd here, so less current than the table device
    assert lookup.at("id_diode_a_per_um", 0.6) < lookup.at("id_a_per_um", 0.6)


def test_alpha_agrees_with_ac_of_the_coupling_network(table):
    """Table alpha against an .ac run of pair device, C_c, R_b and the opposite drain."""
    lookup, directory = table
    c = lut.corner(CORNER)
    design = size_pair.read_design()
    cc, rb, c_rb_end = size_pair.passives(design, c, directory)
    finger = design.finger_um
    w = finger * design.pair_fingers
    device = lut.DEVICES["nlvt_l015"]
    deck = (
        "* coupling network\n"
        + lut.kit_header(c)
        + lut.mosfet("XM1", "dp", "g", "0", "0", device.model, w, device.l_um, design.pair_fingers)
        + f"\nXC g dn sky130_fd_pr__cap_mim_m3_1 w={design.cc_w:g} l={design.cc_l:g}\n"
        + f"XR b g 0 sky130_fd_pr__res_high_po w={design.rb_w:g} l={design.rb_l:g}\n"
        + f"Vb b 0 {VGS:g}\n"
        + f"Vp dp 0 dc {c.vdd:g} ac 0.5\nVn dn 0 dc {c.vdd:g} ac 0.5 180\n"
        + f".control\nac lin 1 {size_pair.F0:g} {size_pair.F0:g}\n"
        + "let a=mag(v(g))/mag(v(dn))\necho alpha $&a\n.endc\n.end\n"
    )
    log = lut.run_ngspice(deck, Path(directory) / "coupling")
    measured = float(next(line.split()[1] for line in log.splitlines() if line.startswith("alpha ")))
    id_um = lookup.at("id_a_per_um", VGS)
    alpha, _ = size_pair.coupling(
        gm=lookup.at("gm_id_per_v", VGS) * id_um * w,
        go=lookup.at("go_id_per_v", VGS) * id_um * w,
        cgg=lookup.at("cgg_f_per_um", VGS) * w,
        cgd=lookup.at("cgd_f_per_um", VGS) * w,
        cdb=lookup.at("cdb_f_per_um", VGS) * w,
        cc=cc,
        rb=rb,
        cpar=c_rb_end,
        cbp=0.0,
    )
    print(f"alpha: table {abs(alpha):.4f}, .ac {measured:.4f}", flush=True)
    # tolerance: the table leaves out the small drain-to-gate transcapacitance
    assert abs(alpha) == pytest.approx(measured, rel=0.02)


def test_coupling_known_answers():
    """No gate load gives alpha = 1; then Re(Y) = (g_o - g_m)/2, not g_o - g_m."""
    alpha, y = size_pair.coupling(gm=4e-3, go=0.4e-3, cgg=0, cgd=0, cdb=0, cc=1e-12, rb=1e12, cpar=0, cbp=0)
    assert abs(alpha) == pytest.approx(1.0, abs=1e-6)
    assert y.real == pytest.approx((0.4e-3 - 4e-3) / 2, rel=1e-6)
    alpha, _ = size_pair.coupling(gm=0, go=0, cgg=30e-15, cgd=5e-15, cdb=0, cc=130e-15, rb=1e12, cpar=5e-15, cbp=0)
    assert abs(alpha) == pytest.approx((130 - 5) / (130 + 30 + 5), rel=1e-6)


def test_read_design_matches_circuit():
    design = size_pair.read_design()
    assert design.finger_um == pytest.approx(lut.DEVICES["nlvt_l015"].finger_um)
    assert design.boost_mirror > design.run_mirror > 0


def test_missing_table_fails_clearly(tmp_path):
    with pytest.raises(lut.TableError, match="missing"):
        lut.load("nlvt_l015", CORNER, tmp_path)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "header"),
        ("vgs,id\n0,1\n", "header"),
        (",".join(lut.COLUMNS) + "\n" + ",".join(["0.1"] * len(lut.COLUMNS)) + "\n", "garbled"),
        (",".join(lut.COLUMNS) + "\n" + "\n".join([",".join(["x"] * len(lut.COLUMNS))] * 3) + "\n", "not a number"),
        (
            ",".join(lut.COLUMNS) + "\n"
            + "\n".join(",".join([str(v)] + ["1e-6"] * (len(lut.COLUMNS) - 1)) for v in (0.2, 0.1, 0.3))
            + "\n",
            "does not rise",
        ),
        (
            ",".join(lut.COLUMNS) + "\n"
            + "\n".join(",".join([str(v)] + ["nan"] * (len(lut.COLUMNS) - 1)) for v in (0.1, 0.2, 0.3))
            + "\n",
            "not finite",
        ),
    ],
)
def test_garbled_table_fails_clearly(tmp_path, text, message):
    path = lut.table_path("nlvt_l015", CORNER, tmp_path)
    path.write_text(text)
    with pytest.raises(lut.TableError, match=message):
        lut.Table(path)


def test_lookup_outside_range_fails(table):
    lookup, _ = table
    with pytest.raises(lut.TableError, match="outside"):
        lookup.at("gm_id_per_v", 5.0)
    with pytest.raises(lut.TableError, match="outside"):
        lookup.vgs_for("id_diode_a_per_um", 1.0)
    assert math.isfinite(lookup.vgs_for("id_diode_a_per_um", 10e-6))
