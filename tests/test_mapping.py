import pytest

from conftest import CASES
from odring.kit import kit_header
from odring.mapping import DESIGNS, MappingError, choose_design, map_design
from odring.netlist import NetlistError, parse_netlist, read_netlist
from odring.range_case import write_case
from test_range_case import CASE, synthetic_models

COUNTER = CASES / "counter" / "counter_nominal.v"


def full(*cells):
    return [f"sky130_fd_sc_hd__{cell}" for cell in cells]


def test_each_library_maps_the_first_design_whose_cells_it_holds():
    every = full("dlxtp_1", "dlclkp_1", "dfrtp_2", "inv_1", "nand2_1", "nor2_1", "xor2_1", "buf_1")
    assert choose_design(every).name == "counter"
    assert choose_design(list(reversed(every))).name == "counter"
    assert choose_design(full("buf_1", "nand2_1", "inv_1", "dfrtp_2")).name == "twisted_ring"
    assert choose_design(full("buf_1", "inv_1", "dfrtp_2")).name == "register"
    assert choose_design(full("dfrtp_2", "inv_1", "nand2_1", "nor2_1", "xor2_1")).name == "register"
    assert choose_design(full("dlclkp_1", "dlxtp_1")).name == "latches"
    with pytest.raises(MappingError):
        choose_design(full("dlclkp_1", "inv_1"))
    with pytest.raises(MappingError):
        choose_design([])
    assert all(design.source.is_file() for design in DESIGNS)


def test_abc_maps_the_twisted_ring_on_the_cut_library(kit, tmp_path):
    library = tmp_path / "range_case.lib"
    write_case(CASE, synthetic_models(kit), kit, kit_header(kit), library)
    mapped = map_design(library, tmp_path / "map")
    assert mapped.design.name == "twisted_ring"
    assert mapped.netlist.cells() == {"sky130_fd_sc_hd__dfrtp_2": 4, "sky130_fd_sc_hd__inv_1": 1}


def test_a_library_that_is_missing_or_maps_nothing_fails(kit, tmp_path):
    with pytest.raises(MappingError, match="missing"):
        map_design(tmp_path / "nokit.lib", tmp_path / "map")


def test_the_mapped_counter_reads_back():
    netlist = read_netlist(COUNTER)
    assert netlist.module == "counter" and netlist.inputs == ["clk", "rst_n"]
    assert netlist.outputs == ["q[0]", "q[1]", "q[2]", "q[3]"]
    assert sum(netlist.cells().values()) == 11
    outputs = {cell: ("Q" if "dfrtp" in cell else "X" if "xor" in cell else "Y",) for cell in netlist.cells()}
    assert ("", "q[0]") in netlist.sinks("q[0]", outputs)


def test_a_garbled_netlist_fails(tmp_path):
    text = COUNTER.read_text()
    for garbled in (text.replace("endmodule", ""), text.replace("  wire _00_;", "  assign _00_ = q[2];"),
                    text.replace(".A(q[2]),", ".A(),", 1), text + "module other();\nendmodule\n", ""):
        with pytest.raises(NetlistError):
            parse_netlist(garbled)
    with pytest.raises(NetlistError, match="missing"):
        read_netlist(tmp_path / "counter.v")


def hanging_yosys(tmp_path, runs_that_hang: int):
    """A stand-in for yosys that hangs on its first runs and then runs yosys itself, as the ABC pipe hang does."""
    count = tmp_path / "runs"
    script = tmp_path / "yosys"
    script.write_text(f"""#!/bin/sh
n=$(cat {count} 2>/dev/null || echo 0)
echo $((n + 1)) > {count}
if [ "$n" -lt {runs_that_hang} ]; then
    sleep 600 &
    wait
fi
exec yosys "$@"
""")
    script.chmod(0o755)
    return (str(script),), count


def test_a_hung_yosys_run_is_stopped_and_run_again(tmp_path, monkeypatch):
    import odring.mapping as mapping
    library = CASES.parent.parent / "liberty" / "hdll" / "sample" / "tt_025C_1v80.lib"
    command, count = hanging_yosys(tmp_path, 1)
    monkeypatch.setattr(mapping, "YOSYS", command)
    monkeypatch.setattr(mapping, "HANG_SECONDS", 3)
    mapped = map_design(library, tmp_path / "map")
    assert mapped.design.name == "twisted_ring" and count.read_text().strip() == "2"
    assert mapped.log.read_text().startswith("odring: yosys run 1 of 2 had not ended after 3 s")


def test_a_yosys_run_that_hangs_every_time_fails(tmp_path, monkeypatch):
    import odring.mapping as mapping
    library = CASES.parent.parent / "liberty" / "hdll" / "sample" / "tt_025C_1v80.lib"
    command, count = hanging_yosys(tmp_path, 2)
    monkeypatch.setattr(mapping, "YOSYS", command)
    monkeypatch.setattr(mapping, "HANG_SECONDS", 2)
    with pytest.raises(MappingError, match="yosys did not end within 2 s in any of 2 runs"):
        map_design(library, tmp_path / "map")
    assert count.read_text().strip() == "2"


def test_a_long_folder_maps_with_no_terminal_named(tmp_path, monkeypatch):
    """CI runs under env -i with no TERM, where ABC never ended a command longer than 80 columns, and a map in a
    pytest folder hung; each run now keeps ABC's files in a short folder of its own."""
    import odring.mapping as mapping
    library = CASES.parent.parent / "liberty" / "hdll" / "sample" / "tt_025C_1v80.lib"
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.setattr(mapping, "HANG_SECONDS", 30)
    mapped = map_design(library, tmp_path / ("x" * 90) / "map")
    assert mapped.design.name == "twisted_ring"
    assert not mapped.log.read_text().startswith("odring:")
