"""The CMFB block's plain-Tcl parts (layout/blocks/cmfb_sc.tcl) and the switch bank of lsl::tgate, run in tclsh
with the library sourced; nothing is drawn."""
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BANK = ("{SPB VCM P1 P1B} {SPT VBIAS P1 P1B} {SNB VCM P1 P1B} {SNT VBIAS P1 P1B} "
        "{SPB OUTP P2 P2B} {SPT VCMFB P2 P2B} {SNB OUTN P2 P2B} {SNT VCMFB P2 P2B}")


def tcl(script, tmp_path, kit=None):
    """Run a snippet after sourcing the library (and loading a kit); returns (exit code, output)."""
    text = f"source {{{ROOT / 'layout' / 'lsl.tcl'}}}\n"
    if kit:
        text += f"lsl::load_kit {kit}\n"
    # From a file, not stdin: tclsh then exits non-zero on an error.
    path = tmp_path / "probe.tcl"
    path.write_text(text + script)
    run = subprocess.run(["tclsh", str(path)], capture_output=True, text=True)
    return run.returncode, (run.stdout + run.stderr).strip()


def first_line(out):
    return out.splitlines()[0] if out else ""


# ---- switch bank ----------------------------------------------------------------------------------

def test_one_switch_joins_a_and_b(tmp_path):
    code, out = tcl("puts [lsl::tgate_joins {{A B CLK CLKB}}]", tmp_path)
    assert code == 0 and out == "A B", out


def test_bank_joins_each_switched_net_once_in_first_seen_order(tmp_path):
    code, out = tcl(f"puts [lsl::tgate_joins {{{BANK}}}]", tmp_path)
    assert code == 0 and out == "SPB VCM SPT VBIAS SNB SNT OUTP VCMFB OUTN", out


@pytest.mark.parametrize("switches, message", [
    ("{}", "lsl::tgate: no switches"),
    ("{{A B CLK}}", "lsl::tgate: switch 'A B CLK' is not {A B CLK CLKB}"),
    ("{{A B CLK CLKB X}}", "lsl::tgate: switch 'A B CLK CLKB X' is not {A B CLK CLKB}"),
    ("{{A A CLK CLKB}}", "lsl::tgate: switch 'A A CLK CLKB' has A and B on one net"),
    # A net that one switch passes and another's gate takes, in both orders
    ("{{A B CLK CLKB} {CLK C P PB}}", "lsl::tgate: net CLK is both switched and a clock"),
    ("{{CLK C P PB} {A B CLK CLKB}}", "lsl::tgate: net CLK is both switched and a clock"),
])
def test_bank_refuses_a_garbled_switch(switches, message, tmp_path):
    code, out = tcl(f"lsl::tgate_joins {switches}", tmp_path)
    assert code != 0 and first_line(out) == message, out


# Print what lsl::tgate asks of lsl::cmos_blocks instead of drawing it
SHOW_BLOCKS = "proc lsl::cmos_blocks {args} { puts $args }\n"


def test_one_switch_call_asks_for_the_rows_it_always_did(tmp_path):
    code, out = tcl(SHOW_BLOCKS + "lsl::tgate probe nkind nfet_lvt pkind pfet_lvt wn 2.0 wp 4.0 fingers 2", tmp_path,
                    "sky130")
    assert code == 0, out
    # lsl::cmos_blocks takes a list of rows for each ring: this call's one row each
    assert out == ("probe {{nfet_lvt 2.0 0.35 {{A B CLK} {A B CLK}}}} {{pfet_lvt 4.0 0.35 {{A B CLKB} {A B CLKB}}}} {A B}")


def test_bank_call_puts_every_switch_in_one_row_of_each_kind(tmp_path):
    code, out = tcl(SHOW_BLOCKS + f"lsl::tgate probe fingers 1 switches {{{BANK}}}", tmp_path, "sky130")
    assert code == 0, out
    assert out.startswith("probe {{nfet 1.0 0.15 {{SPB VCM P1} {SPT VBIAS P1} {SNB VCM P1} {SNT VBIAS P1} "
                          "{SPB OUTP P2} {SPT VCMFB P2} {SNB OUTN P2} {SNT VCMFB P2}}}} "
                          "{{pfet 2.0 0.15 {{SPB VCM P1B} "), out
    assert out.endswith("} {SPB VCM SPT VBIAS SNB SNT OUTP VCMFB OUTN}"), out


@pytest.mark.parametrize("fingers", ["0", "-1", "x", "1.5"])
def test_bank_refuses_a_finger_count_below_one_or_not_a_whole_number(fingers, tmp_path):
    code, out = tcl(SHOW_BLOCKS + f"lsl::tgate probe fingers {fingers}", tmp_path, "sky130")
    assert code != 0 and first_line(out) == f"lsl::tgate: fingers '{fingers}'", out


# ---- the block's array grid and band ----------------------------------------------------------------

@pytest.mark.parametrize("groups, grid", [
    ("CCP 1 CSP 1 CCN 1 CSN 1", "2 2"),   # the sizes of both kits: a unit a group
    ("CCP 2 CSP 2 CCN 2 CSN 2", "2 4"),   # a pair a group: the next grid up
    ("CCP 2 CSP 1 CCN 2 CSN 1", "2 4"),   # unequal groups, both orders of the odd one
    ("CCP 1 CSP 2 CCN 1 CSN 2", "2 4"),
])
def test_grid_is_the_smallest_that_deals_the_units(groups, grid, tmp_path):
    code, out = tcl(f"puts [lsl::cmfb_sc_grid {{{groups}}} {{{{CCP CSP}} {{CCN CSN}}}}]", tmp_path)
    assert code == 0 and out == grid, out


def test_grid_refuses_a_group_without_units(tmp_path):
    code, out = tcl("lsl::cmfb_sc_grid {CCP 0 CSP 1 CCN 0 CSN 1} {{CCP CSP} {CCN CSN}}", tmp_path)
    assert code != 0 and first_line(out).startswith("lsl::cmfb_sc: no grid deals the groups"), out


def test_level_pitch_takes_the_widest_pad_and_its_space(tmp_path):
    # SKY130: the via from a bottom-plate spine (m3) onto a level (m2) has a 0.38 um pad on m3, which needs
    # 0.30 um beside it
    code, out = tcl("puts [lsl::cmfb_sc_level_pitch {m1 m3} m2 m3]", tmp_path, "sky130")
    assert code == 0 and float(out) == pytest.approx(0.68), out
    # Without the m3 port the column's own via sets it
    code, out = tcl("puts [lsl::cmfb_sc_level_pitch {m1} m2 m3]", tmp_path, "sky130")
    assert code == 0 and float(out) == pytest.approx(0.68), out


def test_level_pitch_refuses_a_port_on_the_band_metal(tmp_path):
    code, out = tcl("lsl::cmfb_sc_level_pitch {m1 m2} m2 m3", tmp_path, "sky130")
    assert code != 0 and first_line(out) == "lsl::cmfb_sc: a port on m2, the band's own metal", out
