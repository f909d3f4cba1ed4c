"""Inner-node capacitance of each biquad half against the 1/130 budget, from the extracted netlist at tt."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

CELL = "ronzgf_biquad_2p1z"
IO = 1.5e-9
BUDGET = 1 / 130
FREQUENCY = 1e6
SUPPLIES = {"VDD", "VSS"}


class InputError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError(f"continuation with nothing before it: {raw[:60]}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckt(text, cell=CELL):
    """Ports, kit devices (name, nets, model) and wiring capacitors of one .subckt."""
    ports, devices, wiring, inside = None, [], [], False
    for line in logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if head == ".ends":
            break
        if head.startswith("x"):
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if not models:
                raise InputError(f"no kit device in: {line[:80]}")
            devices.append((words[0], words[1:models[0]], words[models[0]]))
        elif head.startswith("c"):
            if len(words) < 4:
                raise InputError(f"capacitor line too short: {line[:80]}")
            try:
                value = float(words[3].lower().replace("f", "e-15").replace("p", "e-12"))
            except ValueError:
                raise InputError(f"capacitor value not a number: {line[:80]}") from None
            wiring.append((words[1], words[2], value))
        else:
            raise InputError(f"unexpected line in {cell}: {line[:80]}")
    if ports is None:
        raise InputError(f"no .subckt {cell}")
    if not devices:
        raise InputError(f"{cell} holds no devices")
    return ports, devices, wiring


def partner(name, names):
    index = name.rfind("U")
    if index < 0:
        return None
    other = name[:index] + "L" + name[index + 1:]
    return other if other in names else None


def inner_nodes(ports, devices):
    """Nets on the channel of an upper or a lower device only: not ports, capacitor plates or bias lines."""
    names = {name for name, _, _ in devices}
    upper = {name for name in names if partner(name, names)}
    lower = {partner(name, names) for name in upper}
    capacitor_nodes = {nets[0] for _, nets, model in devices if "cap_mim" in model}
    halves = {"upper": set(), "lower": set()}
    shared = set()
    for name, nets, model in devices:
        if "cap_mim" in model:
            continue
        channel = {nets[0], nets[2]}
        if name in upper:
            halves["upper"] |= channel
        elif name in lower:
            halves["lower"] |= channel
        else:
            shared |= channel
    excluded = set(ports) | SUPPLIES | capacitor_nodes | shared
    upper_nodes = halves["upper"] - excluded - halves["lower"]
    lower_nodes = halves["lower"] - excluded - halves["upper"]
    return {"upper": sorted(upper_nodes), "lower": sorted(lower_nodes)}, sorted(capacitor_nodes)


def capacitor_halves(devices):
    names = {name for name, _, _ in devices}
    halves = {"upper": [], "lower": []}
    for name, nets, model in devices:
        if "cap_mim" not in model:
            continue
        if partner(name, names):
            halves["upper"].append(nets[0])
        else:
            halves["lower"].append(nets[0])
    return halves


def wiring_per_net(wiring):
    total = {}
    for a, b, value in wiring:
        total[a] = total.get(a, 0.0) + value
        total[b] = total.get(b, 0.0) + value
    return total


def node_current(node, devices, currents, voltages):
    """Current of the devices whose source, or whose gate and drain, sit on the node."""
    total = 0.0
    for name, nets, model in devices:
        if "cap_mim" in model or name not in currents:
            continue
        drain, gate, source = nets[0], nets[1], nets[2]
        # the source is the lower end of an nfet and the upper end of a pfet
        high, low = (drain, source) if voltages.get(drain, 0) >= voltages.get(source, 0) else (source, drain)
        real_source = high if "pfet" in model else low
        real_drain = low if "pfet" in model else high
        if real_source == node or (gate == node and real_drain == node):
            total += abs(currents[name])
    return total


def budget_table(halves, capacitor_sets, node_cap, node_current_of, wiring):
    rows, sums = [], {}
    for half, nodes in halves.items():
        caps = [node_cap[node] for node in capacitor_sets[half]]
        if not caps:
            raise InputError(f"no capacitor node in the {half} half")
        c = sum(caps) / len(caps)
        total = 0.0
        wired = 0.0
        for node in nodes:
            current = node_current_of[node]
            if current <= 0:
                raise InputError(f"{node} carries no current, so its pole is undefined")
            term = node_cap[node] / c * IO / current
            total += term
            wired += wiring.get(node, 0.0) / c * IO / current
            rows.append((half, node, node_cap[node], wiring.get(node, 0.0), current, term))
        sums[half] = (c, total, wired)
    return rows, sums


def dut_ports(bench_text):
    """The top-level net of each cell port, from the bench's instance of the cell."""
    for line in logical_lines(bench_text):
        words = line.split()
        if words[0].lower().startswith("x") and words[-1] == CELL:
            return words[1:-1]
    raise InputError(f"the bench has no instance of {CELL}")


def build_deck(bench_text, extracted_text, ports, devices, probes, folder):
    if ".control" not in bench_text:
        raise InputError("the bench has no control section")
    top = dict(zip(ports, dut_ports(bench_text)))
    if len(top) != len(ports):
        raise InputError("the bench's instance and the extracted cell differ in port count")

    def net(name):
        if name in top:
            return "0" if top[name] == "0" else top[name]
        return f"xdut.{name}"

    # probes sit inside the cell, so the extracted copy gets them before its .ends
    lines = [f"Iprobe{index} 0 {node} dc 0 ac 0" for index, node in enumerate(probes)]
    end = extracted_text.lower().rfind(".ends")
    if end < 0:
        raise InputError("the extracted netlist has no .ends")
    probed = extracted_text[:end] + "\n".join(lines) + "\n" + extracted_text[end:]
    (Path(folder) / "probed.spice").write_text(probed)

    # signoff supplies models and cells to the bench, so this deck adds its own
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not kit.is_file():
        raise InputError(f"{kit} is missing")
    title, body = bench_text[:bench_text.index(".control")].split("\n", 1)
    text = f"{title}\n.lib {kit} tt\n.include probed.spice\n{body}"

    nets = sorted({n for _, terminals, _ in devices for n in terminals} - {"VSS"})
    control = [".control", "set num_threads=1", "op"]
    for name, terminals, model in devices:
        if "cap_mim" not in model:
            control.append(f"print @m.xdut.{name.lower()}.m{model}[id]")
    for name in nets:
        if net(name) != "0":
            control.append(f"print v({net(name)})")
    control += ["alter @iin_u[acmag]=0", "alter @iin_l[acmag]=0"]
    for index, node in enumerate(probes):
        control.append(f"alter @i.xdut.iprobe{index}[acmag]=1")
        control.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        control.append(f"print real(1/v({net(node)})) imag(1/v({net(node)}))")
        control.append(f"alter @i.xdut.iprobe{index}[acmag]=0")
    control += [".endc", ".end"]
    return text + "\n" + "\n".join(control) + "\n", net, nets


def parse_output(stdout, devices, probes, net, nets):
    numbers = {}
    for line in stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            numbers.setdefault(match.group(1).lower(), []).append(float(match.group(2)))

    def value(key, what):
        if key.lower() not in numbers:
            raise InputError(f"no {what} in the ngspice output ({key})")
        return numbers[key.lower()]

    currents = {}
    for name, terminals, model in devices:
        if "cap_mim" not in model:
            currents[name] = value(f"@m.xdut.{name.lower()}.m{model}[id]", f"current of {name}")[0]
    voltages = {"VSS": 0.0}
    for name in nets:
        voltages[name] = 0.0 if net(name) == "0" else value(f"v({net(name)})", f"voltage of {name}")[0]
    admittance = {}
    for node in probes:
        real = value(f"real(1/v({net(node)}))", f"admittance of {node}")[0]
        imag = value(f"imag(1/v({net(node)}))", f"admittance of {node}")[0]
        admittance[node] = (real, imag)
    return currents, voltages, admittance


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--schematic", default=f"cells/{CELL}.spice")
    parser.add_argument("--bench", default="benches/biquad_2p1z.sp")
    args = parser.parse_args()

    try:
        for path in (args.extracted, args.schematic, args.bench):
            if not Path(path).is_file():
                raise InputError(f"{path} is missing (signoff extract writes the extracted netlist)")
        ports, devices, wiring = read_subckt(Path(args.extracted).read_text())
        schematic_ports, schematic_devices, _ = read_subckt(Path(args.schematic).read_text())
        halves, capacitor_nodes = inner_nodes(schematic_ports, schematic_devices)
        capacitor_sets = capacitor_halves(schematic_devices)
        nodes = halves["upper"] + halves["lower"]
        probes = nodes + capacitor_nodes
        missing = [node for node in nodes + capacitor_nodes if not any(node in n for _, n, _ in devices)]
        if missing:
            raise InputError(f"nets of the schematic missing in the extraction: {', '.join(missing)}")

        with tempfile.TemporaryDirectory() as folder:
            deck, net, nets = build_deck(Path(args.bench).read_text(), Path(args.extracted).read_text(),
                                         ports, devices, probes, folder)
            deck_path = Path(folder) / "inner_nodes.sp"
            deck_path.write_text(deck)
            try:
                run = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                                     capture_output=True, text=True, timeout=600)
            except FileNotFoundError:
                raise InputError("ngspice not found") from None
            output = run.stdout + run.stderr
            if run.returncode != 0 or re.search(r"^\s*error", output, flags=re.M | re.I):
                raise InputError(f"ngspice failed:\n{output[-2000:]}")
            currents, voltages, admittance = parse_output(run.stdout, devices, probes, net, nets)

        node_cap = {node: admittance[node][1] / (2 * math.pi * FREQUENCY) for node in probes}
        current_of = {node: node_current(node, devices, currents, voltages) for node in nodes}
        rows, sums = budget_table(halves, capacitor_sets, node_cap, current_of, wiring_per_net(wiring))
    except InputError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)

    print("| Half | Node | Cn (fF) | of it wiring (fF) | In (nA) | (Cn/C)(Io/In) |")
    print("|---|---|---|---|---|---|")
    for half, node, cap, wire, current, term in rows:
        print(f"| {half} | {node} | {cap * 1e15:.1f} | {wire * 1e15:.1f} | {current * 1e9:.2f} | {term:.5f} |")
    print()
    for half, (c, total, wired) in sums.items():
        verdict = "within" if total <= BUDGET else "over"
        print(f"{half}: C = {c * 1e12:.3f} pF, sum = {total:.5f} = 1/{1 / total:.0f} ({wired:.5f} of it from wiring),"
              f" {verdict} the budget of 1/130")


if __name__ == "__main__":
    main()
