"""Every library we write: a design mapped on it by Yosys, timed by OpenSTA with SDF written and read back, and
each reported path against a SPICE bench of its own."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .checks import worst
from .cdl import CdlError
from .kit import Kit, KitError, kit_of_library, open_kit
from .liberty_reader import parse_groups, parse_header, unquote
from .mapping import MappingError, Mapped, library_cells, map_design
from .path_bench import (AFTER_Q_BOUND_PCT, AFTER_Q_FLOOR_PS, PATH_BOUND_PCT, STAGE_BOUND_PCT, STAGE_FLOOR_PS,
                         PathError, PathResult, build_bench, run_benches)
from .timing import Setting, TimingError, run_sta, same_arrivals
from .views import view_kit

# the bench's ramps and the output load: the clock ramp of the design review's example (T2)
SETTING = Setting(clock_ramp=0.15, input_ramp=0.15, load=0.005)
# a register or a latch pair is mapped only: its library holds the swept sequential cells of a sample
TIMED = ("counter", "twisted_ring")


@dataclass
class LibraryRun:
    library: Path
    design: str = ""
    cells: dict = field(default_factory=dict)
    vdd: float = 0.0
    temp: float = 0.0
    paths: dict = field(default_factory=dict)
    results: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems and all(result.passed for result in self.results)


def operating_point(library: Path) -> tuple[float, float]:
    text = Path(library).read_text()
    simple = parse_groups(text, str(library)).find("library")[0].simple
    try:
        return float(unquote(simple["nom_voltage"])), float(unquote(simple["nom_temperature"]))
    except (KeyError, ValueError):
        raise TimingError(f"{library}: no nom_voltage or nom_temperature to run the benches at") from None


def library_name(library: Path) -> str:
    text = Path(library).read_text()
    return unquote(parse_groups(text, str(library)).find("library")[0].args[0])


def library_view(library: Path) -> str:
    """The netlist view in the library's name, as the writer gives it (sky130_fd_sc_hd__odring_plain_tt_025C_1v80)."""
    name = library_name(library)
    found = re.match(r"^\w+__odring_([a-z]+)_", name)
    if not found:
        raise TimingError(f"{library}: library {name} does not name its netlist view")
    return found.group(1)


def library_kit(library: Path, kits: dict, build: Path) -> Kit:
    """The kit whose cells the library holds, by its name; a kit that gives its cells as CDL is converted with every
    cell of the library, so that the path benches place the netlists that made it."""
    name = kit_of_library(library_name(library))
    if name not in kits:
        kits[name] = open_kit(name)
    kit = kits[name]
    if kit.beside is None:
        return kit
    cells = [cell.split("__")[-1] for cell in library_cells(library)]
    return view_kit(kit, "plain", cells, build, 1)


def time_library(kit: Kit, library: Path, folder: Path, workers: int, setting: Setting = SETTING) -> LibraryRun:
    """Map, time and bench one library; every failure is kept as a problem of its run."""
    run = LibraryRun(Path(library))
    try:
        mapped = map_design(library, folder / "map")
    except (MappingError, ValueError) as error:
        run.problems.append(f"mapping: {error}")
        return run
    run.design, run.cells = mapped.design.name, mapped.netlist.cells()
    if run.design not in TIMED:
        return run
    try:
        # the path benches place the kit's plain netlists
        view = library_view(library)
        if view != kit.view:
            raise TimingError(f"{library} is of the {view} view, and path benches of that view are not built")
        run.vdd, run.temp = operating_point(library)
        thresholds = parse_header(Path(library).read_text(), str(library)).thresholds
        run.paths = time_mapped(mapped, folder, setting)
        benches = [build_bench(kit, thresholds, path, mapped.netlist, run.vdd, run.temp, setting.clock_ramp,
                               setting.input_ramp, setting.load) for path in run.paths.values()]
        run.results = run_benches(benches, workers, folder / "runs")
    except (TimingError, PathError, ValueError) as error:
        run.problems.append(str(error))
    return run


def time_mapped(mapped: Mapped, folder: Path, setting: Setting) -> dict:
    top = mapped.design.name
    sdf = folder / f"{top}.sdf"
    paths = run_sta(mapped.library, mapped.netlist_path, top, setting, folder / "paths.txt", sdf_out=sdf)
    again = run_sta(mapped.library, mapped.netlist_path, top, setting, folder / "paths_sdf.txt", sdf_in=sdf)
    problems = same_arrivals(paths, again)
    if problems:
        raise TimingError(f"{top} on {mapped.library}: the SDF read back gives other arrivals: {'; '.join(problems)}")
    return paths


def worst_path(results: list[PathResult]) -> PathResult:
    """The path whose arrival uses the largest share of its bound."""
    if not results:
        raise ValueError("no path to judge")
    return max(results, key=lambda result: result.arrival.usage)


# report

def write_report(path: Path, runs: list[LibraryRun], shown: dict, setting: Setting) -> None:
    lines = ["# The counter on our libraries", "",
             "Generated by odring.counter (odring counter) from our own Yosys, OpenSTA and ngspice runs. Do not edit.",
             "",
             f"Each library maps the first design of synth/ whose cells it holds. OpenSTA times it with a propagated "
             f"clock, a {setting.clock_ramp:g} ns clock and input transition and {setting.load * 1e3:g} fF on each "
             f"output, writes SDF and reads it back. Every reported path is then run in a SPICE bench of its own at "
             f"the library's supply and temperature. A path must arrive within {PATH_BOUND_PCT:g}% of its bench and "
             f"each stage within {STAGE_BOUND_PCT:g}% or {STAGE_FLOOR_PS:g} ps, a gate driven by a flip-flop's Q "
             f"within {AFTER_Q_BOUND_PCT:g}% or {AFTER_Q_FLOOR_PS:g} ps. Times are in ps.", "",
             "| library | design | cells | paths | worst path error | verdict |", "|---|---|---|---|---|---|"]
    for run in runs:
        cells = ", ".join(f"{count} {cell.split('__')[-1]}" for cell, count in run.cells.items())
        error = ""
        if run.results:
            item = worst_path(run.results).arrival
            error = f"{item.error_pct:+.2f}% ({item.name})"
        verdict = ("pass" if run.passed else "FAIL") if run.design in TIMED or run.problems else "mapped"
        lines.append(f"| {shown[run.library]} | {run.design or 'none'} | {cells} | {len(run.paths)} | {error} | "
                     f"{verdict} |")
    for run in runs:
        if not (run.results or run.problems):
            continue
        lines += ["", f"## {shown[run.library]}", ""]
        if run.results:
            lines.append(f"{run.design} at {run.vdd:g} V and {run.temp:g} °C.")
        for problem in run.problems:
            lines.append(f"- FAIL {problem}")
        for result in run.results:
            lines += ["", f"Path {result.name}:", "", "| stage | OpenSTA | ngspice | error | limit |",
                      "|---|---|---|---|---|"]
            for stage in result.stages + [result.arrival]:
                lines.append(f"| {stage.name.removeprefix(result.name + '/')} | {stage.measured_ps:.2f} | "
                             f"{stage.reference_ps:.2f} | {stage.error_ps:+.2f} ({stage.error_pct:+.2f}%) | "
                             f"{stage.limit_ps:.2f} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def print_verdicts(runs: list[LibraryRun], shown: dict) -> int:
    status = 0
    for run in runs:
        for problem in run.problems:
            print(f"FAIL counter {shown[run.library]}: {problem}")
        for result in run.results:
            items = result.stages + [result.arrival]
            item = worst(items)
            print(f"{'pass' if result.passed else 'FAIL'} timed path {shown[run.library]} {run.design} "
                  f"{result.name}: arrival {result.arrival.error_pct:+.2f}% (limit {PATH_BOUND_PCT:g}%), worst stage use "
                  f"{item.name} {item.error_ps:+.2f} ps (limit {item.limit_ps:.2f} ps)")
        if not run.results and not run.problems:
            print(f"mapped {shown[run.library]}: {run.design}, {sum(run.cells.values())} cells")
        status |= 0 if run.passed else 1
    return status


def counter(libraries: list[Path] | None, output: Path, workers: int, root: Path) -> int:
    """Each library given, or every library under build/lib, in a run folder of its own."""
    libraries = libraries or sorted((root / "build" / "lib").glob("*/*.lib"))
    if not libraries:
        print(f"FAIL counter: no library under {root / 'build' / 'lib'}")
        return 1
    shown, kits, runs = {}, {}, []
    # Each library is mapped, timed and benched on one core, as many at once as there are workers, because a
    # library's three benches and its Yosys and OpenSTA runs leave cores idle in turn.
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for library in libraries:
            library = Path(library).resolve()
            try:
                shown[library] = library.relative_to(root.resolve())
            except ValueError:
                shown[library] = library
            folder = root / "build" / "counter" / library.parent.name / library.stem
            try:
                kit = library_kit(library, kits, root / "build")
            except (KitError, CdlError, ValueError) as error:
                runs.append(LibraryRun(library, problems=[f"kit: {error}"]))
                continue
            runs.append(pool.submit(time_library, kit, library, folder, 1))
    runs = [run if isinstance(run, LibraryRun) else run.result() for run in runs]
    write_report(output, runs, shown, SETTING)
    status = print_verdicts(runs, shown)
    print(f"wrote {output}")
    return status
