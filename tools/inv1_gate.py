"""DC leakage of sg13g2_inv_1 against the kit's fast Liberty files (DR-4): python3 tools/inv1_gate.py"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
CELL = "sg13g2_inv_1"
DECK = ROOT / "benches" / "unit" / "inv1_gate.sp"
OUT = ROOT / "build" / "inv1_gate"
TOLERANCE = 0.10
# input state -> (copy in the deck, Liberty's when)
STATES = {"A=0": ("0", "!A&Y"), "A=1": ("1", "A&!Y")}


class CheckError(Exception):
    pass


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT
    cells = kit / "libs.ref" / "sg13g2_stdcell"
    return kit, cells / "lib", cells / "spice" / "sg13g2_stdcell.spice"


def number(text, key, path):
    m = re.search(rf"\b{key}\s*:\s*([-+0-9.eE]+)\s*;", text)
    if not m:
        raise CheckError(f"{path}: no {key}")
    return float(m.group(1))


def liberty(path):
    """Voltage, temperature and {when: leakage in W} of the cell in one Liberty file."""
    text = path.read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"1(\w?)W"', text)
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}.get(unit.group(1)) if unit else None
    if scale is None:
        raise CheckError(f"{path}: no leakage_power_unit of pW, nW, uW or mW")
    start = re.search(rf"\bcell\s*\(\s*\"?{CELL}\"?\s*\)", text)
    if not start:
        raise CheckError(f"{path}: no cell {CELL}")
    body = text[start.end():]
    body = body[:re.search(r"\bpin\s*\(", body).start()]
    leakage = {}
    for value, when in re.findall(
            r"leakage_power\s*\(\s*\)\s*\{\s*value\s*:\s*([-+0-9.eE]+)\s*;\s*when\s*:\s*\"([^\"]+)\"", body):
        leakage[when.replace(" ", "")] = float(value) * scale
    return number(text, "nom_voltage", path), number(text, "nom_temperature", path), leakage


def deck(kit, netlist, vdd, temp):
    models = kit / "libs.tech" / "ngspice" / "models"
    lines = DECK.read_text().splitlines()
    return "\n".join([lines[0],
                      f".lib {models}/cornerMOSlv.lib mos_ff",
                      f".temp {temp:g}",
                      f".param vdd={vdd:g}",
                      f".include {netlist}"] + lines[1:]) + "\n"


def run(folder, text, kit):
    folder.mkdir(parents=True, exist_ok=True)
    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    t0 = os.times()
    with open(folder / "run.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                           stdout=log, stderr=subprocess.STDOUT, timeout=300)
    t1 = os.times()
    cpu = (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)
    if r.returncode != 0:
        raise CheckError(f"ngspice exited {r.returncode}, see {folder / 'run.log'}")
    values = {}
    for line in (folder / "run.log").read_text().splitlines():
        m = re.match(r"^(\S+)\s+=\s+([-+0-9.eE]+)$", line.strip())
        if m:
            values[m.group(1).lower()] = float(m.group(2))
    return values, cpu


def state_figures(values, copy, vdd):
    def get(name):
        if name not in values:
            raise CheckError(f"no {name} in the log")
        return values[name]

    supply = -get(f"i(vdd{copy})")
    pin = -get(f"i(va{copy})")
    gate = (get(f"@n.x{copy}.xn0.nsg13_lv_nmos[ige]")
            - get(f"@n.x{copy}.xp0.nsg13_lv_pmos[ige]"))
    if abs(gate - pin) > 0.01 * abs(pin):
        raise CheckError(f"copy {copy}: gate current {gate:g} A is not the input's {pin:g} A")
    # At A = 0 the gate current comes from VDD and leaves by the input, so it
    # is taken off VDD's figure. At A = 1 the input supplies it, at vdd.
    v_in = vdd if copy == "1" else 0.0
    return {
        "vdd": supply,
        "gate": gate,
        "pin": pin,
        "vdd_no_gate": supply - max(0.0, -pin),
        "power": vdd * supply + v_in * pin,
    }


def main():
    try:
        kit, libdir, netlist = kit_paths()
        libs = sorted(libdir.glob("*fast*.lib"))
        if not libs:
            raise CheckError(f"{libdir}: no fast Liberty file")
        failed = False
        for lib in libs:
            vdd, temp, leakage = liberty(lib)
            values, cpu = run(OUT / lib.stem, deck(kit, netlist, vdd, temp), kit)
            print(f"{lib.name}: mos_ff, {vdd:g} V, {temp:g} C, DC operating point, "
                  f"{cpu:.2f} s of CPU; currents in pA")
            print(f"  {'input':6} {'VDD':>8} {'gate':>8} {'VDD w/o':>8} {'pin':>8} "
                  f"{'model':>8} {'Liberty':>8} {'ratio':>6}")
            for state, (copy, when) in STATES.items():
                if when not in leakage:
                    raise CheckError(f"{lib}: no leakage_power when {when}")
                f = state_figures(values, copy, vdd)
                ratio = f["power"] / leakage[when]
                ok = abs(ratio - 1) <= TOLERANCE
                failed |= not ok
                print(f"  {state:6} {f['vdd'] * 1e12:8.2f} {f['gate'] * 1e12:8.2f} "
                      f"{f['vdd_no_gate'] * 1e12:8.2f} {f['pin'] * 1e12:8.2f} "
                      f"{f['power'] / vdd * 1e12:8.2f} {leakage[when] / vdd * 1e12:8.2f} "
                      f"{ratio:6.3f}{'' if ok else '  outside'}")
    except (CheckError, OSError, subprocess.TimeoutExpired) as e:
        print(f"inv1_gate: {e}", file=sys.stderr)
        return 1
    if failed:
        print(f"inv1_gate: the model's leakage is not within {TOLERANCE:.0%} of the Liberty's",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
