"""Batched study decks"""

import re

from javelin_bias import kit as facts
from javelin_bias import netlist
from javelin_bias import simulation
from javelin_bias import spec as specs

GENERATOR = "javelin_bias.study"

# Copies in one deck, and the mismatch copies of each candidate
DECK_COPIES = 160
MISMATCH_COPIES = 40

# Input points of the dc bench in uA; the other benches ride on the same sweep
SWEEP_START_UA = 5.0
SWEEP_STOP_UA = 50.0
SWEEP_STEP_UA = 1.0

DEVICE_LINE = re.compile(rf"^(X\S+ .* (?:{'|'.join(facts.DEVICES)}) .*)$", re.M)


class DeckError(specs.FieldError):
    """A batch that cannot be written."""


def copies_per_candidate():
    """dc, vout, supply and tail copies plus the mismatch copies."""
    return 4 + MISMATCH_COPIES


def batch_size():
    return DECK_COPIES // copies_per_candidate()


def sweep_points():
    return round((SWEEP_STOP_UA - SWEEP_START_UA) / SWEEP_STEP_UA) + 1


def sweep_index(current_ua):
    index = (current_ua - SWEEP_START_UA) / SWEEP_STEP_UA
    if abs(index - round(index)) > 1e-9 or not 0 <= round(index) < sweep_points():
        raise DeckError("sweep", f"{current_ua} uA is not a point of the sweep")
    return round(index)


def candidate_subckt(tag, spec):
    """The block of one candidate with a mismatch switch on every device."""
    cells = netlist.describe(spec)

    # Leave out the end dummies. Every terminal of each lies on its well net, so they carry no
    # current, and the folded rows hold dozens of them in every copy of the deck.
    text = netlist.spice_view(spec.cell, cells[spec.cell], cells, dummies=False)
    header = f".subckt {spec.cell} "
    if header not in text:
        raise DeckError("cell", f"the view of {spec.cell} has no subcircuit line")
    text = text.replace(header, f".subckt cand_{tag} ", 1)
    text = text.replace(".ends", f".ends cand_{tag}", 1)
    lines = text.splitlines()
    body = [line for line in lines if not line.startswith("*")]
    devices = 0
    for index, line in enumerate(body):
        if DEVICE_LINE.match(line):
            body[index] = line + " mm_ok={mm_ok}"
            devices += 1
    if devices == 0:
        raise DeckError("cell", f"the view of {spec.cell} holds no kit device")
    body[0] += " mm_ok=0"
    return body


def _copy(tag, kind, input_source, output, supply="vdd", mismatch=0):
    """One copy of a candidate with its own probes."""
    name = f"{tag}_{kind}"
    return [f"Vp_{name} {supply} vdd_{name} 0",
            f"Iref_{name} vdd_{name} iref_{name} {{iref_{tag}}}",
            f"X_{name} vdd_{name} 0 iref_{name} in_{name} body_{name} out_{name} cand_{tag} mm_ok={mismatch}",
            f"Vbody_{name} in_{name} body_{name} 0",
            f"Vsense_{name} in_{name} sink_{name} 0",
            f"{input_source.format(node=f'sink_{name}', name=name)}",
            f"Vout_{name} out_{name} {output} 0"]


def candidate_copies(tag, spec):
    """Instance lines and saved vectors of one candidate's copies."""
    span = SWEEP_STOP_UA - SWEEP_START_UA
    sweep_input = "Bin_{name} {node} 0 I = v(u) * 1e-6"
    lines = [f".param iref_{tag}={spec.iref_ua:.9g}u"]
    saves = []

    # dc bench: input swept, output at half supply
    lines += _copy(tag, "dc", sweep_input, "half")
    saves += [f"v(in_{tag}_dc)", f"i(vsense_{tag}_dc)", f"i(vout_{tag}_dc)", f"i(vbody_{tag}_dc)",
              f"i(vp_{tag}_dc)"]

    # vout bench: 50 uA in, 0.3 V to half supply across M2 as the sweep runs
    lines += _copy(tag, "vo", f"Iin_{{name}} {{node}} 0 {spec.input_max_ua:.9g}u", f"drive_{tag}_vo")
    low = simulation.COMPLIANCE_LOW_V
    lines.append(f"Bdrive_{tag}_vo drive_{tag}_vo 0 V = v(vdd) - {low} - "
                 f"(v(u) - {SWEEP_START_UA:g}) / {span:g} * (v(vdd) / 2 - {low})")
    saves.append(f"i(vout_{tag}_vo)")

    # supply bench: 25 uA in, own supply from vdd_min to vdd_max as the sweep runs
    lines.append(f"Bsupply_{tag}_su supply_{tag}_su 0 V = {spec.vdd_min:g} + "
                 f"(v(u) - {SWEEP_START_UA:g}) / {span:g} * {spec.vdd_max - spec.vdd_min:.9g}")
    lines.append(f"Ehalf_{tag}_su half_{tag}_su 0 supply_{tag}_su 0 0.5")
    lines += _copy(tag, "su", f"Iin_{{name}} {{node}} 0 {simulation.MID_POINT_UA:g}u", f"half_{tag}_su",
                   supply=f"supply_{tag}_su")
    saves.append(f"i(vout_{tag}_su)")

    # Study-only point: the tail current of r times Isat
    lines += _copy(tag, "ta", f"Iin_{{name}} {{node}} 0 {spec.tail_ratio * spec.isat_ua:.9g}u", "half")
    saves += [f"v(in_{tag}_ta)", f"i(vsense_{tag}_ta)", f"i(vbody_{tag}_ta)"]

    # Mismatch copies on the dc sweep
    for sample in range(1, MISMATCH_COPIES + 1):
        lines += _copy(tag, f"mc{sample:02d}", sweep_input, "half", mismatch=1)
        saves += [f"i(vsense_{tag}_mc{sample:02d})", f"i(vout_{tag}_mc{sample:02d})"]
    return lines, saves


def batch_deck(title, corner, candidates, temps, supplies, raw, seed, kit=None):
    """One deck for one corner and batch.

    candidates maps a tag to its spec. The deck loads the mismatch section of
    the corner library of every device that they use. The control loop steps
    every temperature and supply and writes each dc sweep as one plot of the
    raw file. The deck names the kit's files by absolute path and loads the
    OSDI models itself, so it runs without a .spiceinit.
    """
    if corner not in facts.CORNERS:
        raise DeckError("corner", f"'{corner}' is not a corner of {facts.KIT} (known: {', '.join(facts.CORNERS)})")
    if not candidates:
        raise DeckError("candidates", "a batch needs at least one candidate")
    copies = len(candidates) * copies_per_candidate()
    if copies > DECK_COPIES:
        raise DeckError("candidates", f"{len(candidates)} candidates need {copies} copies, "
                                      f"more than the {DECK_COPIES} of one deck")
    for tag in candidates:
        if not re.fullmatch(r"[a-z0-9]+", tag):
            raise DeckError("candidates", f"tag {tag!r} is not lower-case letters and digits")
    if not temps or not supplies:
        raise DeckError("grid", "at least one temperature and one supply are needed")
    names = simulation.libraries(candidates.values())
    kit = simulation.kit_folder(*(f"models/{name}" for name in names), folder=kit, error=DeckError)
    lines = [f"{title}, generated by {GENERATOR}"]
    lines += [f".lib {kit}/models/{name} mos_{corner}_mismatch" for name in names]
    lines += [f".option seed={seed}",
              f"Vdd vdd 0 {supplies[0]:g}",
              f"Vu u 0 {SWEEP_START_UA:g}",
              "Ehalf half 0 vdd 0 0.5"]
    saves = ["v(vdd)"]
    for tag, spec in candidates.items():
        lines.append(f"* Candidate {tag}")
        lines += candidate_subckt(tag, spec)
        copy_lines, copy_saves = candidate_copies(tag, spec)
        lines += copy_lines
        saves += copy_saves

    lines.append(".save " + saves[0])
    lines += [f"+ {vector}" for vector in saves[1:]]
    temp_list = " ".join(f"{temp:g}" for temp in temps)
    supply_list = " ".join(f"{supply:g}" for supply in supplies)
    lines += [".control", simulation.ONE_THREAD]
    lines += [f"pre_osdi {kit}/osdi/{name}.osdi" for name in simulation.OSDI]
    lines += ["set appendwrite",
              f"foreach temperature {temp_list}",
              "  option temp = $temperature",
              f"  foreach supply {supply_list}",
              "    alter vdd dc = $supply",
              f"    dc Vu {SWEEP_START_UA:g} {SWEEP_STOP_UA:g} {SWEEP_STEP_UA:g}",
              f"    write {raw}",
              "  end",
              "end",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)
