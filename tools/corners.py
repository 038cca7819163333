"""Model headers and ngspice runs for the project's recorded sweeps outside signoff."""

import os
import subprocess
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# name: (process, vdd, temp, res and cap)
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_hot": ("ss", 1.62, 70, "high"),
    "ss_cold": ("ss", 1.62, -20, "high"),
    "ff_cold": ("ff", 1.98, -20, "low"),
    "sf_cold": ("sf", 1.62, -20, "high"),
    "fs_cold": ("fs", 1.62, -20, "high"),
    "fs_hot": ("fs", 1.62, 70, "high"),
    "sf_hot": ("sf", 1.62, 70, "high"),
    "ff_hot": ("ff", 1.98, 70, "low"),
    "tt_passives_high": ("tt", 1.8, 27, "high"),
    "tt_passives_low": ("tt", 1.8, 27, "low"),
}

CELLS = ["core", "shaper", "disc", "tbuf", "bias", "inj", "fbias"]


def header(corner):
    process, vdd, temp, rescap = CORNERS[corner]
    combined = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")
    files = [
        "continuous/parameters_fet_%s.spice" % process,
        "continuous/parameters_res_%s.spice" % ("nom" if rescap == "typical" else rescap),
        "continuous/parameters_cap_%s.spice" % ("nom" if rescap == "typical" else rescap),
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        "corners/%s.spice" % process,
        "corners/%s/specialized_cells.spice" % process,
        "rescap/res_%s__cap_%s.spice" % (rescap, rescap),
        "rescap/res_%s__cap_%s__lin.spice" % (rescap, rescap),
    ]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = os.path.join(combined, name)
        if not os.path.exists(path):
            raise FileNotFoundError(path)
        lines.append(".include %s" % path)
    lines += [".temp %g" % temp, ".param vdd=%g" % vdd]
    return "\n".join(lines) + "\n"


def netlists():
    lines = []
    for cell in CELLS:
        path = os.path.join(ROOT, "build", "spice", "%s.spice" % cell)
        if not os.path.exists(path):
            raise FileNotFoundError("%s (run make netlists)" % path)
        lines.append(".include %s" % path)
    lines.append(".include %s" % os.path.join(ROOT, "spice", "tilpz.spice"))
    return "\n".join(lines) + "\n"


def run(title, corner, body, outputs, timeout=900):
    """Run one deck at a corner in a fresh folder; return {output name: text}."""
    folder = tempfile.mkdtemp(prefix="tilpz_%s_" % corner)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write("%s\n%s%s%s\n.end\n" % (title, header(corner), netlists(), body))

    # The same start-up settings as the signoff runs: the kit's compatibility mode, and a
    # long transient where Newton finds no operating point.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\noptran 1 1 1 1u 3m 0\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout,
                            env=environment)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower() and "no error" not in log.lower():
        bad = [line for line in log.splitlines() if "error" in line.lower()]
        raise RuntimeError("ngspice failed at %s in %s: %s" % (corner, folder, "; ".join(bad[:5])))
    texts = {}
    for name in outputs:
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            raise RuntimeError("ngspice wrote no %s at %s (%s)" % (name, corner, folder))
        with open(path) as handle:
            texts[name] = handle.read()
    return texts
