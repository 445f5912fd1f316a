import numpy as np
import pytest

from polyphase import split

NETLIST = """\
.subckt lo_driver vdd vss in out vbp pd
xmp1_1 stage1 pgate1 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=2
xmn1_1 stage1 ngate1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xcouple_n1 in ngate1 cap_cmim w=6.32u l=6.32u
.ends lo_driver
"""


def test_switch_off_keeps_only_the_group():
    lines = split.switch_off(NETLIST, "gain stage 1").splitlines()
    assert lines[1].endswith("ng=2")
    assert lines[2].endswith("ng=2")
    assert lines[3].endswith("mm_ok=0")


def test_switch_off_all_devices_changes_nothing():
    assert split.switch_off(NETLIST, split.ALL) == NETLIST


def test_device_of_no_group_stops():
    text = NETLIST.replace("xcouple_n1", "xstray")
    with pytest.raises(split.SplitError, match="xstray"):
        split.switch_off(text, "gain stage 1")


def test_bench_devices_belong_to_the_bench_group():
    assert split.owner("", "xswitch0a") == "bench devices"


def write_log(folder, sample, text):
    log = folder / "spec" / "split" / f"tt_sample_{sample}" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_sample_values_in_order(tmp_path):
    write_log(tmp_path, 1, "phase_error_deg = -1.5\n")
    write_log(tmp_path, 2, "other = 3\nphase_error_deg = 0.25\n")
    assert split.sample_values(tmp_path, 2).tolist() == [-1.5, 0.25]


def test_missing_sample_fails(tmp_path):
    write_log(tmp_path, 1, "phase_error_deg = -1.5\n")
    with pytest.raises(split.SplitError, match="sample 2"):
        split.sample_values(tmp_path, 2)


@pytest.mark.parametrize("text", ["phase_error_deg = nan\n", "phase_error_deg = x\n", "",
                                  "phase_error_deg = 1\nphase_error_deg = 2\n"])
def test_garbled_sample_fails(tmp_path, text):
    write_log(tmp_path, 1, text)
    with pytest.raises(split.SplitError):
        split.sample_values(tmp_path, 1)


def test_table_shares():
    whole = np.array([-2.0, 0.0, 2.0])
    results = {split.ALL: whole, "gain stage 1": whole / 2}
    rows = split.table(results).splitlines()
    assert rows[2] == "| all devices | +0.000 | 2.000 | 1.00 |"
    assert rows[3] == "| gain stage 1 | +0.000 | 1.000 | 0.25 |"
    assert not any("root sum" in row for row in rows)
