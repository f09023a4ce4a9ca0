"""The sizer's device predictions against ngspice at the typical corner."""

import argparse
import re
import sys
from pathlib import Path

from . import kit, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
LIMIT = 0.20
FIGURES = ("id_a", "gm_s", "vgs_v", "vds_v", "noise_1hz_v_rthz", "noise_100hz_v_rthz")
# amplifier figures: the design point's name, ngspice's name and how it compares (linear or in dB)
AMPLIFIER = (("gain_db", "gain_db_20hz", "db"), ("loop_gain_db_20hz", "loop_db_20hz", "db"),
             ("bw_hz", "bw_hz", "linear"), ("pm_deg", "pm_deg", "linear"), ("idd_ua", "idd_a", "micro"),
             ("devices_noise_1hz_v_rthz", "noise_1hz_v_rthz", "linear"),
             ("devices_noise_10hz_v_rthz", "noise_10hz_v_rthz", "linear"),
             ("devices_noise_100hz_v_rthz", "noise_100hz_v_rthz", "linear"),
             ("devices_noise_uvrms", "noise_v", "micro"))
# the free operating point must stay this close to the held one, V
SAME_LEVEL = 1e-3
ITERATIONS = 8
# the fixed point of the feedback level must settle to this, V
SETTLED = 1e-5
# the sources that hold the feedback nodes may carry junction currents only, A
HOLD = 1e-12
PORTS = {"vss": "0"}


class ProofError(RuntimeError):
    pass


def devices_of(text):
    """Terminals, model and size of every device of the ina subcircuit; a stack's units are joined."""
    inside = False
    units = {}
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == "ina":
            inside = True
            ports = words[2:]
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or not words[0].startswith("x"):
            continue
        if len(words) >= 4 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            continue
        if len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
            raise ProofError(f"unreadable instance line: {line!r}")
        match = re.fullmatch(r"x(\w+?)(?:_(\d+))?", words[0])
        name, index = match.group(1), int(match.group(2) or 1)
        units.setdefault(name, {})[index] = {"drain": words[1], "gate": words[2], "source": words[3],
                                             "bulk": words[4], "model": words[5][len("sky130_fd_pr__"):],
                                             "size": " ".join(words[6:]), "instance": words[0][1:]}
    if not units:
        raise ProofError("the netlist holds no devices in a subcircuit ina")
    found = {}
    for name, parts in units.items():
        count = len(parts)
        if sorted(parts) != list(range(1, count + 1)):
            raise ProofError(f"device {name} has units {sorted(parts)}, not 1 to {count}")
        first, last = parts[1], parts[count]
        found[name] = {"name": name, "model": first["model"], "size": first["size"], "series": count,
                       "gate": first["gate"], "source": first["source"], "drain": last["drain"],
                       "bulk": first["bulk"], "unit": first["instance"]}
    return found, ports


def node_name(node, ports):
    if node in ports:
        return PORTS.get(node, node)
    return f"xdut.{node}"


def _values(text, label, names):
    """Figures printed as 'LABEL DEVICE = number', by device."""
    found = spice.figures(text, [f"{label} {name}" for name in names], ProofError)
    return {name: found[f"{label} {name}"] for name in names}


def _nodes(text):
    if "nodes follow" not in text:
        raise ProofError("ngspice printed no node voltages")
    nodes = {"0": 0.0}
    for line in text.split("nodes follow", 1)[1].splitlines():
        match = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        if match and "#" not in match.group(1) and not match.group(1).startswith("@"):
            nodes[match.group(1)] = spice.number(match.group(2), match.group(1), ProofError)
    return nodes


def check_settled(figures):
    """The held operating point counts only once the feedback level has settled and the holders are idle."""
    if figures["fixed_point_change_v"] > SETTLED:
        raise ProofError(f"the output common mode did not settle in {ITERATIONS} iterations "
                         f"(last change {figures['fixed_point_change_v']:.3g} V)")
    if figures["hold_current_a"] > HOLD:
        raise ProofError(f"the sources holding the feedback nodes carry {figures['hold_current_a']:.3g} A")


def simulate(design_path, netlist_path, work, kit_name="sky130A"):
    """Three runs at tt, 37 C, 1.8 V: the operating point, each device alone at its bias, the whole amplifier."""
    data = netlist.read_design(design_path)
    predicted = {name: values for name, values in data["device"].items() if "id_a" in values}
    if not Path(netlist_path).is_file():
        raise ProofError(f"no netlist at {netlist_path}; make netlist writes it")
    drawn, ports = devices_of(Path(netlist_path).read_text())
    missing = sorted(set(predicted) - set(drawn))
    if missing:
        raise ProofError(f"the netlist has no device {', '.join(missing)} that the design point predicts")
    chosen = [drawn[name] for name in sorted(predicted)]
    work = Path(work)
    lib = kit.spice_lib(kit_name)

    first = work / "op"
    first.mkdir(parents=True, exist_ok=True)
    deck = first / "op.sp"
    netlist.render("proof_op.sp.j2", deck, process="tt", temp=37, vdd=1.8, lib=lib, iref=25e-9, load="5p",
                   netlist=Path(netlist_path).resolve(), iterations=ITERATIONS, devices=chosen)
    output = spice.run(deck, first, ProofError)
    check_settled(spice.figures(output, ("fixed_point_change_v", "hold_current_a"), ProofError))
    currents = _values(output, "id", [device["name"] for device in chosen])
    nodes = _nodes(output)

    def voltage(node):
        key = node_name(node, ports)
        if key not in nodes:
            raise ProofError(f"ngspice printed no voltage for node {node}")
        return nodes[key]

    biased = []
    simulated = {}
    for device in chosen:
        terminals = {key: voltage(device[key]) for key in ("gate", "drain", "source", "bulk")}
        biased.append(dict(device, **terminals))
        simulated[device["name"]] = {"id_a": currents[device["name"]],
                                     "vgs_v": abs(terminals["gate"] - terminals["source"]),
                                     "vds_v": abs(terminals["drain"] - terminals["source"])}

    second = work / "devices"
    second.mkdir(parents=True, exist_ok=True)
    deck = second / "devices.sp"
    netlist.render("proof_devices.sp.j2", deck, process="tt", temp=37, lib=lib, devices=biased)
    output = spice.run(deck, second, ProofError)
    if "devices done" not in output:
        raise ProofError(f"the device run in {second} did not finish")
    names = [device["name"] for device in chosen]
    for label, key in (("gm", "gm_s"), ("noise_1hz", "noise_1hz_v_rthz"), ("noise_100hz", "noise_100hz_v_rthz")):
        for name, value in _values(output, label, names).items():
            simulated[name][key] = value

    third = work / "amplifier"
    third.mkdir(parents=True, exist_ok=True)
    deck = third / "amplifier.sp"
    held = [(name, value) for name, value in sorted(nodes.items()) if name != "0" and "." in name]
    held += [(name, nodes[name]) for name in ("outp", "outn", "vcm") if name in nodes]
    netlist.render("proof_ac.sp.j2", deck, process="tt", temp=37, vdd=1.8, lib=lib, iref=25e-9, load="5p",
                   netlist=Path(netlist_path).resolve(), nodes=held)
    output = spice.run(deck, third, ProofError)
    if "amplifier done" not in output:
        raise ProofError(f"the amplifier run in {third} did not finish")
    names = ["fb_level_v"] + [name for _, name, _ in AMPLIFIER]
    amplifier = spice.figures(output, names, ProofError)
    level = (voltage("fbp") + voltage("fbn")) / 2
    if abs(amplifier["fb_level_v"] - level) > SAME_LEVEL:
        raise ProofError(f"the free operating point put the feedback nodes at {amplifier['fb_level_v']:.4f} V, "
                         f"not at the held {level:.4f} V")
    predictions = data.get("prediction", {})
    simulated["amplifier"] = {}
    predicted_amplifier = {}
    for key, name, scale in AMPLIFIER:
        if key not in predictions:
            raise ProofError(f"the design point gives no prediction {key}")
        guess, found = float(predictions[key]), amplifier[name]
        if scale == "db":
            guess, found = 10 ** (guess / 20), 10 ** (found / 20)
        elif scale == "micro":
            guess = guess * 1e-6
        predicted_amplifier[key] = guess
        simulated["amplifier"][key] = found
    if "output_cm_v" not in predictions:
        raise ProofError("the design point gives no prediction output_cm_v")
    predicted_amplifier["output_cm_v"] = float(predictions["output_cm_v"])
    simulated["amplifier"]["output_cm_v"] = (voltage("outp") + voltage("outn")) / 2
    return predicted, simulated, predicted_amplifier


def compare(predicted, simulated, limit=LIMIT, figures=FIGURES):
    """Rows of device, figure, predicted, simulated, relative error and verdict."""
    rows = []
    for name in sorted(predicted):
        if name not in simulated:
            raise ProofError(f"device {name} is missing from the simulation")
        for figure in figures:
            if figure not in predicted[name]:
                raise ProofError(f"the design point gives no {figure} for {name}")
            if figure not in simulated[name]:
                raise ProofError(f"the simulation gives no {figure} for {name}")
            guess, found = float(predicted[name][figure]), float(simulated[name][figure])
            if found == 0:
                raise ProofError(f"{name}: the simulated {figure} is zero")
            error = (guess - found) / abs(found)
            rows.append((name, figure, guess, found, error, abs(error) <= limit))
    return rows


def listed_misses(path):
    """Misses kept on the pending list as stagm:proof:ina:DEVICE:FIGURE rows."""
    misses = set()
    if not Path(path).is_file():
        raise ProofError(f"no pending list at {path}")
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("stagm:proof:ina:"):
            parts = words[0].split(":")
            if len(parts) != 5:
                raise ProofError(f"a proof row names a device and a figure: {words[0]!r}")
            misses.add((parts[3], parts[4]))
    return misses


def judge(rows, misses):
    """Problems: a miss not on the list, or a listed miss that now holds."""
    problems = []
    for name, figure, _, _, error, held in rows:
        listed = (name, figure) in misses
        if not held and not listed:
            problems.append(f"{name} {figure} misses by {error * 100:+.1f} %")
        if held and listed:
            problems.append(f"{name} {figure} holds now; remove stagm:proof:ina:{name}:{figure} from the pending list")
    known = {(name, figure) for name, figure, *_ in rows}
    for name, figure in sorted(misses - known):
        problems.append(f"the pending list names {name} {figure}, which the design point does not predict")
    return problems


def table(rows, misses):
    lines = [f"{'device':9} {'figure':26} {'predicted':>11} {'simulated':>11} {'error':>8}"]
    for name, figure, guess, found, error, held in rows:
        mark = "" if held else ("  listed miss" if (name, figure) in misses else "  MISS")
        lines.append(f"{name:9} {figure:26} {guess:11.4g} {found:11.4g} {error * 100:+7.1f}%{mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stagm.proof", description=__doc__)
    parser.add_argument("--design", default="design/ina.toml")
    parser.add_argument("--netlist", default="netlist/ina.spice")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--work", default="build/proof")
    args = parser.parse_args(argv)
    try:
        misses = listed_misses(args.pending)
        predicted, simulated, amplifier = simulate(args.design, args.netlist, args.work)
        rows = compare(predicted, simulated)
        rows += compare({"amplifier": amplifier}, simulated, figures=tuple(amplifier))
    except (ProofError, netlist.DesignError, kit.KitError) as error:
        print(f"stagm.proof: {error}", file=sys.stderr)
        return 1
    print(table(rows, misses))
    problems = judge(rows, misses)
    for problem in problems:
        print(f"stagm.proof: {problem}", file=sys.stderr)
    held = sum(1 for row in rows if row[5])
    print(f"stagm.proof: {held} of {len(rows)} predictions within {LIMIT * 100:.0f} % of ngspice")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
