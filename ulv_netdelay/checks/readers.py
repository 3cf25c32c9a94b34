import re
from pathlib import Path

from .. import kit
from ..adder import MAPPED_CELLS, adder_folder, map_design, read_back, time_paths
from ..characterise import index_slews
from ..liberty import library_path
from ..nets import spef_files, spef_folder
from ..runner import check_records
from ..sta import SCRIPTS, parse_report, problems, run_script, top_module
from . import CheckError, needed

SCRIPT = SCRIPTS / "read_spef.tcl"
CAP_UNIT = 1e-12
SPEF_NET = re.compile(r"^\*D_NET\s+\S+\s+(\S+)", re.M)
SPEF_SINK = re.compile(r"^\*I\s+([^:\s]+):(\S+)\s+I\b", re.M)


def run_sta(lib_path, verilog_path, spef_path, driver="drv/Y"):
    """OpenSTA's output for the SPEF file; raises on a missing file, a missing sta or a non-zero exit."""
    if not Path(verilog_path).is_file():
        raise CheckError(f"file missing: {verilog_path}")
    top = needed(top_module, verilog_path)
    return needed(run_script, SCRIPT, lib_path, verilog_path, spef_path, top=top, driver=driver)


def _compare_load(spef_path, report):
    """The driver's pi on each edge against wire plus pins, and OpenSTA's wire capacitance against the file's."""
    # pi on each output edge
    low, high = report["capacitance"]["total"]
    for edge in ("rise", "fall"):
        if edge not in report["pi"]:
            raise CheckError(f"{spef_path}: OpenSTA shows no pi model at the driver for the {edge} output")
        c_near, _, c_far = report["pi"][edge]
        if not 0.99 * low <= c_near + c_far <= 1.01 * high:
            raise CheckError(f"{spef_path}: OpenSTA's pi for the {edge} output holds {c_near + c_far:.4g} F, "
                             f"against {low:.4g} F to {high:.4g} F of wire and pins")

    # wire against the file
    nets = SPEF_NET.findall(Path(spef_path).read_text())
    if len(nets) != 1:
        raise CheckError(f"{spef_path}: expected one *D_NET, found {len(nets)}")
    declared = float(nets[0]) * CAP_UNIT
    seen = report["capacitance"]["wire"][1]
    if not abs(seen - declared) <= 0.01 * declared:
        raise CheckError(f"{spef_path}: OpenSTA's wire capacitance {seen:.4g} F differs from the "
                         f"{declared:.4g} F in the file")


def check_spef(lib_path, verilog_path, spef_path, driver="drv/Y"):
    """Read the SPEF file with OpenSTA and fail on any warning or error, or if the driver stays unannotated.

    Returns the parsed report (parse_report) with "load", OpenSTA's largest total capacitance on the driver pin
    in farads, and "output", the text that OpenSTA printed.
    """
    output = run_sta(lib_path, verilog_path, spef_path, driver)
    reported = problems(output)
    if reported:
        raise CheckError(f"{spef_path}: OpenSTA reported:\n" + "\n".join(reported))
    report = parse_report(output)
    for kind in ("unannotated", "partially unannotated"):
        if driver in report[kind]:
            raise CheckError(f"{spef_path}: driver {driver} is {kind} after read_spef")
    if set(report["capacitance"]) != {"pin", "wire", "total"}:
        raise CheckError(f"{spef_path}: no net capacitance in the OpenSTA report:\n{output}")
    _compare_load(spef_path, report)
    sinks = [f"{instance}/{pin}" for instance, pin in SPEF_SINK.findall(Path(spef_path).read_text())]
    if not sinks:
        raise CheckError(f"{spef_path}: no sink pin in *CONN")
    for sink in sinks:
        edges = report["wire_delay"].get(sink, {})
        if set(edges) != {"rise", "fall"}:
            raise CheckError(f"{spef_path}: no rise and fall arrival at {sink} in the OpenSTA report:\n{output}")
    report["load"] = report["capacitance"]["total"][1]
    report["output"] = output
    return report


def check_sdf(library, folder, slew):
    """Yosys maps the adder onto the library, OpenSTA times it and writes its SDF, and a second OpenSTA run reads
    the SDF back with no warning and every arc annotated; a line on what was read."""
    netlist = needed(map_design, library, folder)
    paths, sdf = needed(time_paths, library, netlist, slew, folder)
    annotated = needed(read_back, library, netlist, sdf, paths)
    counts = [f"{sum(instance.cell == kit.cell_name(cell) for instance in netlist.instances)} {cell}"
              for cell in MAPPED_CELLS]
    return (f"{netlist.module} mapped onto {' and '.join(counts)}, {len(paths)} paths, {sdf.name} read back with no "
            f"warning, {annotated} arcs annotated")


def run(corners):
    """OpenSTA reads every SPEF file of each signed corner with its netlist and library, and the adder's SDF.

    A detailed file is read with the nominal library, and a reduced file with its own corner's. Yosys maps the
    adder onto every corner's library first.
    """
    lines, read = [], set()
    with check_records("readers") as written:
        for corner_name in corners:
            for record in spef_files(corner_name):
                if record.spef in read:
                    continue
                read.add(record.spef)
                library_corner = kit.NOMINAL_CORNER if record.form == "detailed" else corner_name
                library = needed(library_path, library_corner)
                report = check_spef(library, record.verilog, record.spef,
                                    f"drv/{kit.cell_view(record.driver).output}")
                lines.append(f"{record.spef.relative_to(spef_folder())} at {library_corner}: read with no warning, "
                             f"driver load {report['load'] * 1e15:.3f} fF")
                written.append({"spef": str(record.spef.relative_to(spef_folder())), "corner": library_corner,
                                "load": report["load"], "pass": True})
        for corner_name in corners:
            library = needed(library_path, corner_name)
            slew = needed(index_slews, corner_name)[0]
            lines.append(f"{check_sdf(library, adder_folder(corner_name), slew)} at {corner_name}")
            written.append({"sdf": corner_name, "pass": True})
    lines.append(f"readers: PASS, {len(read)} SPEF files, {len(corners)} SDF files")
    return "\n".join(lines)
