"""The generated netlists in spice/ are the netlister's output, and the drawn cells hold no ideal element."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATED = [f"rosbiq_biquad{n}.spice" for n in (1, 2, 3)]


def test_generated_netlists_match_their_netlister(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "spice" / "sections.py"), str(tmp_path)], check=True)
    subprocess.run([sys.executable, str(ROOT / "spice" / "replica.py"), str(tmp_path)], check=True)
    for name in GENERATED + ["rosbiq_tune_replica.spice"]:
        assert (tmp_path / name).read_text() == (ROOT / "spice" / name).read_text(), name


def test_nodesets_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "nodeset.py"), str(tmp_path)], check=True)
    for name in ("nodeset.inc", "nodeset_section.inc"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def elements(text):
    """Element and directive lines, comments and blank lines dropped."""
    return [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def test_drawn_cells_hold_no_ideal_element():
    for name in ["rosbiq_opamp.spice"] + [f"rosbiq_biquad{n}.spice" for n in (1, 2, 3)]:
        for line in elements((ROOT / "spice" / name).read_text()):
            assert line[0].upper() in "X.", f"{name}: {line}"


def test_trim_levels_step_evenly_in_ratio():
    sys.path.insert(0, str(ROOT / "spice"))
    import sections
    for n in (1, 2, 3):
        legs = sections.legs(n)
        for tag in {leg[0] for leg in legs}:
            mine = [leg for leg in legs if leg[0] == tag]
            main = next(1 / ohms for _, k, _, _, ohms in mine if k is None)
            branches = {k: 1 / (ohms + sections.UNIT_RON_TT) for _, k, _, _, ohms in mine if k is not None}
            levels = [main + sum(g for k, g in branches.items() if k >= code) for code in range(8)]
            steps = [levels[code] / levels[code + 1] for code in range(7)]
            assert max(steps) / min(steps) < 1.0001, (n, tag, steps)
            assert 1.06 < steps[0] < 1.08, (n, tag)


def test_branch_switches_take_about_five_percent_at_most():
    sys.path.insert(0, str(ROOT / "spice"))
    import sections
    for n in (1, 2, 3):
        for _, k, _, _, ohms in sections.legs(n):
            if k is not None:
                assert sections.UNIT_RON_SS_COLD / (ohms + sections.UNIT_RON_TT) < 0.052


def test_replica_levels_step_as_the_sections_do():
    sys.path.insert(0, str(ROOT / "spice"))
    import replica
    import sections
    main, branches = replica.legs()
    ron = replica.K * sections.UNIT_RON_TT
    conductance = [1 / main + sum(1 / (ohms + ron) for k, ohms in enumerate(branches) if k >= code)
                   for code in range(8)]
    totals = [1 / g + replica.thevenin() for g in conductance]
    steps = [totals[code + 1] / totals[code] for code in range(7)]
    assert max(abs(step / sections.STEP - 1) for step in steps) < 1e-9, steps
    # code 3 is 16 times S2's resistor at code 3, so RC is 32 times S2's
    section = replica.R / (sections.MAIN * sections.STEP ** 4)
    assert abs(totals[3] / section - replica.K) < 1e-6


def test_replica_switches_keep_the_sections_share():
    sys.path.insert(0, str(ROOT / "spice"))
    import replica
    import sections
    assert replica.SWITCH_N * replica.K == sections.SWITCH_N
    text = (ROOT / "spice" / "rosbiq_tune_replica.spice").read_text()
    switches = [line for line in elements(text) if line.startswith("XMsp") and line.split()[1].startswith("rp")]
    assert len(switches) == 14
    for line in switches:
        assert f" w={sections.fmt(replica.SWITCH_N)} " in line or " w=0.42 " in line, line
