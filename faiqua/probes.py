"""Tian probes inserted into copies of the filter's netlists for the loop-gain bench."""

import re

# op-amp instances of a biquad and the nets on their input pins
AMPLIFIERS = {"xa1": ("a1p", "a1n"), "xa2": ("a2p", "a2n")}
SECTIONS = ("xs1", "xs2", "xs3")
CONTROL_NET = "cmc"


def subckt_span(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ValueError(f"subcircuit {name} not found")
    return match.span()


def probe_inputs(biquad_text, subckt):
    """Break each op-amp's inputs from the network with a 0 V source and a current source.

    The network side of each break is x, where the current is injected; the op-amp's pin
    is the other side. Every probe starts at zero, so the circuit is unchanged until a run
    sets one.
    """
    start, end = subckt_span(biquad_text, subckt)
    body = biquad_text[start:end]
    for amplifier, nets in AMPLIFIERS.items():
        pattern = re.compile(rf"^{amplifier}\s+{nets[0]}\s+{nets[1]}\s", re.MULTILINE)
        if not pattern.search(body):
            raise ValueError(f"{subckt}: {amplifier} does not sit on {nets[0]} {nets[1]}")
        body = pattern.sub(f"{amplifier} {nets[0]}_pin {nets[1]}_pin ", body)
        probes = []
        for net in nets:
            probes.append(f"vprobe_{net} {net} {net}_pin dc 0 ac 0")
            probes.append(f"iprobe_{net} 0 {net} dc 0 ac 0")
        body = body.replace("\n.ends", "\n" + "\n".join(probes) + "\n.ends", 1)
    return biquad_text[:start] + body + biquad_text[end:]


def probe_control_net(netlist_text, subckt="faiqua_opamp", net=CONTROL_NET):
    """Break the CMFB control net between its driver and the gates that it controls.

    Every MOS whose gate is on the net and whose drain and source are not moves its gate to
    the far side of the probe; the diode and the error amplifier's drain stay on the near
    side, x. The schematic and Magic's flat extraction are both read. Magic may write a
    device's source first, so both diffusion terminals are checked.
    """
    start, end = subckt_span(netlist_text, subckt)
    lines = netlist_text[start:end].split("\n")
    key = net.lower()
    moved = kept = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        if not re.search(r"fet", fields[5], re.IGNORECASE):
            continue
        drain, gate, source = (field.lower() for field in fields[1:4])
        if gate != key:
            continue
        if key in (drain, source):
            kept += 1
            continue
        fields[2] = f"{net}_load"
        lines[index] = " ".join(fields)
        moved += 1
    if moved == 0:
        raise ValueError(f"{subckt}: no gate on {net} to break")
    if kept == 0:
        raise ValueError(f"{subckt}: no diode on {net}, so the break has no near side")
    for index in range(len(lines) - 1, -1, -1):
        if lines[index].lower().startswith(".ends"):
            lines[index:index] = [f"vprobe_cm {net} {net}_load dc 0 ac 0",
                                  f"iprobe_cm 0 {net} dc 0 ac 0"]
            break
    return netlist_text[:start] + "\n".join(lines) + netlist_text[end:]


def positions():
    """Every op-amp of the filter as (section, amplifier)."""
    return [(section, amplifier) for section in SECTIONS for amplifier in AMPLIFIERS]
