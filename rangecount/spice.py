"""ngspice runs for the benches: corner set-up, deck assembly and result parsing."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
LEVELS = SPICE / "levels"
CELLS_NETLIST = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

LEAVES = [
    "refbuf", "dco_cell", "dco_head", "dco_fine", "tdc_window", "tdc_frontend",
    "tdc_counter", "div_prescaler", "div_counter", "retime", "outbuf",
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})", re.M)


# development runs outside signoff only; signoff writes its own header for every sign-off run
DEV_CORNERS = {
    "tt_027C_1v80": ("tt", 1.8, 27, ("typical", "typical", "nom", "nom")),
    "ss_125C_1v71": ("ss", 1.71, 125, ("high", "high", "high", "high")),
    "ff_n40C_1v89": ("ff", 1.89, -40, ("low", "low", "low", "low")),
}


def kit_path(relative):
    """A file or folder of the sky130A kit under $PDK_ROOT; a missing kit fails here, not in ngspice."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; the benches need the sky130A kit")
    path = Path(root) / "sky130A" / relative
    if not path.exists():
        raise SimulationError(f"{path} not found; PDK_ROOT must hold the sky130A kit")
    return path


def __getattr__(name):
    # resolved on use, so importing the benches needs no kit
    if name == "KIT_CELLS":
        return kit_path(CELLS_NETLIST)
    raise AttributeError(name)


def dev_header(name, process, vdd, temp, rescap):
    combined = kit_path("libs.tech/combined")
    res, cap, res_param, cap_param = rescap
    lines = [f"* {name} (development copy)", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res_param}.spice",
             f"continuous/parameters_cap_{cap_param}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in
              ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines += [f".include {combined / f}" for f in files]
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    """One corner as signoff hands it to a command bench, or a development copy of it."""

    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_environment(cls, name=None, workdir=None):
        # signoff sets SIGNOFF_*; outside it, build/dev holds headers from an earlier signoff sim
        if "SIGNOFF_HEADER" in os.environ and name is None:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                workdir=Path(workdir or os.environ["SIGNOFF_DIR"]),
            )
        name = name or "tt_027C_1v80"
        if name not in DEV_CORNERS:
            raise SimulationError(f"unknown corner {name}")
        process, vdd, temp, rescap = DEV_CORNERS[name]
        dev = ROOT / "build" / "dev" / name
        dev.mkdir(parents=True, exist_ok=True)
        header = dev / "header.spice"
        header.write_text(dev_header(name, process, vdd, temp, rescap))
        # one netlist a process, so parallel development runs do not share a file
        netlist = dev / f"cells.{os.getpid()}.spice"
        netlist.write_text("".join(f".include {SPICE / (leaf + '.spice')}\n"
                                   for leaf in LEAVES if (SPICE / f"{leaf}.spice").exists()))
        return cls(name, vdd, temp, header, netlist, Path(workdir or dev))

    def with_workdir(self, workdir):
        return Corner(self.name, self.vdd, self.temp, self.header, self.netlist, Path(workdir))

    def includes(self, levels=(), kit=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if kit:
            lines.append(f".include {kit_path(CELLS_NETLIST)}")
        lines += [f".include {LEVELS / (level + '.spice')}" for level in levels]
        return "\n".join(lines) + "\n"


def parse_measures(log):
    """Every 'name = number' line of an ngspice log, last value wins."""
    return {name.lower(): float(value) for name, value in MEASURE.findall(log)}


def run(corner, name, deck, timeout=1800, required=()):
    """Run one deck in its own folder and return its measures.

    A deck that ngspice rejects, a time-out or a measure listed in required that
    failed or never printed raises SimulationError, so no figure comes from a
    simulation that did not finish.
    """
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.cir"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice passed its {timeout} s limit") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*Error[: ]", log, re.M | re.I):
        cause = re.search(r"^.*(Timestep too small|Error[: ]).*$", log, re.M | re.I)
        told = f" ({cause.group(0).strip()[:160]})" if cause else ""
        raise SimulationError(f"{name}: ngspice failed{told}, see {folder / (name + '.log')}")
    values = parse_measures(log)
    for key in required:
        if key.lower() not in values or re.search(rf"\b{re.escape(key)}\b.*failed", log, re.I):
            raise SimulationError(f"{name}: measure {key} found no event")
    return values, folder
