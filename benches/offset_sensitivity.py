#!/usr/bin/env python3
"""Which devices set the offset's spread: each device's threshold is moved by the kit's own sigma
for its W and L, one at a time, through a source in series with its gate (hand runs, outside CI)."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import measure
from spice import STANDARD_CELLS, Context

# the kit's threshold mismatch, sigma in V·µm over sqrt(W·L) (sw_mm_vth0 of each model)
PELGROM = {
    "nfet_01v8": 3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8": 5.856e-3,
    "pfet_01v8_lvt": 1.089e-2,
    "pfet_01v8_hvt": 5.500e-3,
}
DEVICE = re.compile(r"sky130_fd_pr__([np]fet_01v8(?:_lvt|_hvt)?)$")
# cells whose inputs are static in the bench, or that only make the wide flag
QUIET = {"cp": {"x1", "x2", "x3", "x4", "x5", "x6"}, "pfd": {"x4", "x5", "x6", "x7", "x8", "x9", "x10", "x11", "x12"}}


def cards(text):
    """Lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """{name: (ports, body cards)} of every .subckt in text."""
    found, name = {}, None
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(card)
    return found


def geometry(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value.strip("'")
    width, length = (float(values[key].removesuffix("u")) * (1e-6 if values[key].endswith("u") else 1) for key in ("w", "l"))
    return width, length


def sigma(model, width, length):
    """One sigma of the threshold, V; nfet_01v8 also scales it by the model's own width and length terms."""
    spread = PELGROM[model] / math.sqrt(width * length)
    if model == "nfet_01v8":
        spread *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return spread


def with_gate_sources(name, ports, body, cells, path, devices, suffix=""):
    """The subcircuit text with a zero source in series with every transistor's gate; kit cells
    that switch are copied under their own names, so that each instance gets its own sources."""
    lines, extra = [], []
    for card in body:
        words = card.split()
        tail = words[-1] if "=" not in words[-1] else None
        model = next((DEVICE.match(word) for word in words[1:] if DEVICE.match(word)), None)
        if words[0][0].lower() == "x" and model:
            source = f"vmm_{words[0].lower()}"
            gate = words[2]
            words[2] = f"{gate}__{words[0].lower()}"
            lines.append(f"{source} {gate} {words[2]} dc 0")
            lines.append(" ".join(words))
            width, length = geometry(words)
            devices.append((f"v.{path}.{source}", f"{path}.{words[0].lower()}", model[1], width, length, sigma(model[1], width, length)))
        elif words[0][0].lower() == "x" and tail and tail.lower() in cells and words[0].lower() not in QUIET.get(name, ()):
            copy = f"{tail.lower()}__{path.replace('.', '_')}_{words[0].lower()}"
            cell_ports, cell_body = cells[tail.lower()]
            extra.append(with_gate_sources(tail.lower(), cell_ports, cell_body, cells, f"{path}.{words[0].lower()}", devices, copy))
            lines.append(" ".join(words[:-1] + [copy]))
        else:
            lines.append(card)
    text = f".subckt {suffix or name} {' '.join(ports)}\n" + "\n".join(lines) + "\n.ends\n"
    return "\n".join(extra) + text


def study_netlist(context):
    """The project's netlist with gate sources in the pump and the pfd, and the devices to move."""
    cells = subcircuits(STANDARD_CELLS.read_text())
    own = subcircuits(context.netlist.read_text())
    devices, text = [], []
    for name, instance in (("cp", "xcp"), ("pfd", "xpfd")):
        text.append(with_gate_sources(name, *own[name], cells, instance, devices))
    others = [card for name, (ports, body) in own.items() if name not in ("cp", "pfd")
              for card in [f".subckt {name} {' '.join(ports)}", *body, ".ends"]]
    return "\n".join(others) + "\n" + "\n".join(text), devices


def control(devices, hold):
    """A control block that measures the offset at one hold with each device moved in turn."""
    lines = [".control", "set num_threads=1", f"alter vc dc = {hold}"]
    for index, (source, _, _, _, _, spread) in enumerate([(None, "none", None, 0, 0, 0)] + devices):
        if source:
            lines.append(f"alter {source} dc = {spread:.6g}")
        lines += ["run",
                  "meas tran ref1 when v(ref)=$&vhalf rise=2", "meas tran fb1 when v(fb)=$&vhalf rise=2",
                  "meas tran ref2 when v(ref)=$&vhalf rise=4", "meas tran fb2 when v(fb)=$&vhalf rise=4",
                  "let charge = integ(i(vc))",
                  "meas tran c0 find charge at=20n", "meas tran c1 find charge at=40n",
                  "meas tran c2 find charge at=60n", "meas tran c3 find charge at=80n",
                  f"let es{index} = (fb1 - ref1)*1e12", f"let ls{index} = (fb2 - ref2)*1e12",
                  f"let ec{index} = (c1 - c0)*1e15", f"let lc{index} = (c3 - c2)*1e15",
                  f"echo \"point_{index} = $&es{index} $&ec{index} $&ls{index} $&lc{index}\""]
        if source:
            lines.append(f"alter {source} dc = 0")
    return "\n".join(lines + ["quit", ".endc"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss", choices=["tt", "ss", "ff"])
    parser.add_argument("--hold", type=float, default=1.2)
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args()
    context = Context(arguments.corner, "offset_sensitivity")
    netlist, devices = study_netlist(context)
    study = context.folder / "study.spice"
    study.write_text(netlist)
    deck = context.render("benches/decks/offset.sp", netlist=study, skew="50p", low=arguments.hold, high=arguments.hold)
    deck = deck[:deck.index(".control")]
    shares = [devices[index::arguments.workers] for index in range(arguments.workers)]

    def run(index):
        # the deck is rendered already, so its own $ signs are doubled for the second rendering
        text = deck + control(shares[index], arguments.hold) + "\n.end\n"
        return context.run(text.replace("$", "$$"), f"share{index}")

    with ThreadPoolExecutor(arguments.workers) as pool:
        list(pool.map(run, range(arguments.workers)))
    rows, nominal = [], []
    for index, share in enumerate(shares):
        text = (context.folder / f"share{index}.log").read_text()
        points = [list(map(float, match.split())) for match in re.findall(r"^point_\d+ = (.*)$", text, re.M)]
        if len(points) != len(share) + 1:
            raise SystemExit(f"share {index}: {len(points)} points for {len(share) + 1} runs")
        base = measure.pump_offset(*points[0])[0]
        nominal.append(base)
        for device, point in zip(share, points[1:]):
            rows.append((measure.pump_offset(*point)[0] - base, device))
    rows.sort(key=lambda row: -abs(row[0]))
    total = math.sqrt(sum(shift ** 2 for shift, _ in rows))
    print(f"nominal offset {nominal[0]:.2f} ps at {arguments.hold} V ({arguments.corner}); sum of squares {total:.1f} ps")
    for shift, (_, name, model, width, length, spread) in rows:
        print(f"{name:28s} {model:14s} W={width:6.2f} L={length:5.2f} sigma={spread * 1e3:6.2f} mV  shift={shift:8.2f} ps  share={100 * shift ** 2 / total ** 2:5.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
