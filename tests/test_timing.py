from dataclasses import replace

import pytest

from conftest import CASES
from odring.kit import kit_header
from odring.liberty import write_liberty
from odring.model import UseCase
from odring.range_case import write_case
from odring.timing import SDF_TOLERANCE_NS, Setting, TimingError, run_sta, same_arrivals
from test_range_case import CASE, synthetic_models

COUNTER = CASES / "counter" / "counter_nominal.v"
RING = CASES / "counter" / "twisted_ring.v"
BENCH = Setting(clock_ramp=0.15, input_ramp=0.15, load=0.005)


@pytest.fixture(scope="module")
def cut_library(kit, tmp_path_factory):
    """The range case: dfrtp_2's clock-to-Q rise cut to a CLK transition of 0.651 ns."""
    output = tmp_path_factory.mktemp("cut") / "range_case.lib"
    write_case(CASE, synthetic_models(kit), kit, kit_header(kit), output)
    return output


def test_the_clock_pins_see_the_bench_ramp(cut_library, tmp_path):
    paths = run_sta(cut_library, RING, "twisted_ring", BENCH, tmp_path / "paths.txt")
    assert set(paths) == {"longest", "shortest", "output"}
    for path in paths.values():
        clock = path.steps[0]
        assert (clock.pin_name, clock.edge, clock.slew) == ("CLK", "rise", 0.15)


def test_a_clock_slower_than_the_cut_fails(cut_library, tmp_path):
    run_sta(cut_library, RING, "twisted_ring", replace(BENCH, clock_ramp=0.65), tmp_path / "inside.txt")
    with pytest.raises(TimingError, match="ODRING FAIL limits"):
        run_sta(cut_library, RING, "twisted_ring", replace(BENCH, clock_ramp=0.66), tmp_path / "past.txt")


def test_an_untimed_endpoint_fails(cut_library, tmp_path):
    # a fifth flip-flop clocked from a port that carries no clock
    untimed = tmp_path / "untimed.v"
    untimed.write_text(RING.read_text()
                       .replace("(clk, rst_n, q);", "(clk, other, rst_n, q, extra);\n  input other;\n  output extra;")
                       .replace("endmodule", "  sky130_fd_sc_hd__dfrtp_2 _6_ (\n    .CLK(other),\n    .D(q[3]),\n"
                                             "    .Q(extra),\n    .RESET_B(rst_n)\n  );\nendmodule"))
    run_sta(cut_library, RING, "twisted_ring", BENCH, tmp_path / "timed.txt")
    with pytest.raises(TimingError, match="ODRING FAIL check_setup"):
        run_sta(cut_library, untimed, "twisted_ring", BENCH, tmp_path / "paths.txt")


def test_the_sdf_read_back_gives_the_same_arrivals(cut_library, tmp_path):
    sdf = tmp_path / "ring.sdf"
    written = run_sta(cut_library, RING, "twisted_ring", BENCH, tmp_path / "paths.txt", sdf_out=sdf)
    read_back = run_sta(cut_library, RING, "twisted_ring", BENCH, tmp_path / "again.txt", sdf_in=sdf)
    assert sdf.read_text().startswith("(DELAYFILE")
    assert same_arrivals(written, read_back) == []
    path = written["longest"]

    def moved(by: float):
        last = path.steps[-1]
        return {**written, "longest": replace(path, steps=path.steps[:-1] + (replace(last, time=last.time + by),))}

    allowed = SDF_TOLERANCE_NS * len(path.steps)
    assert same_arrivals(written, moved(0.99 * allowed)) == []
    assert same_arrivals(written, moved(1.01 * allowed))
    assert same_arrivals(moved(1.01 * allowed), written)
    assert same_arrivals(written, {"longest": path})


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(TimingError):
        run_sta(tmp_path / "nokit.lib", RING, "twisted_ring", BENCH, tmp_path / "paths.txt")


def test_the_counter_sdf_keeps_the_two_senses_of_each_xor_input(kit, tmp_path):
    """Each xor2_1 input has a positive and a negative arc. With their conditions in the library the SDF holds
    two IOPATHs under COND, and the read-back run gives the same arrivals."""
    names = ["dfrtp_2", "inv_1", "nand2_1", "nor2_1", "xor2_1", "buf_1"]
    models = synthetic_models(kit, names)
    # the senses differ, so that a read-back that merged them would move an arrival
    for number, arc in enumerate(models["xor2_1"].arcs):
        for table in arc.tables.values():
            table.values = [[value + 0.02 * number for value in row] for row in table.values]
    library = tmp_path / "counter.lib"
    write_liberty(kit, kit_header(kit), list(models.values()), UseCase.from_name("tt_025C_1v80"), library)
    sdf = tmp_path / "counter.sdf"
    written = run_sta(library, COUNTER, "counter", BENCH, tmp_path / "paths.txt", sdf_out=sdf)
    read_back = run_sta(library, COUNTER, "counter", BENCH, tmp_path / "again.txt", sdf_in=sdf)
    assert sdf.read_text().count("(COND ") == 3 * 4
    assert same_arrivals(written, read_back) == []
