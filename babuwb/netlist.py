import re
from pathlib import Path

from babuwb import MeasurementError

CORE = "babuwb_core"
KIT_MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
KIT_PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}


def _cards(path):
    """Element and dot lines of a SPICE file, continuations joined, comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    cards = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line.strip())
    return cards


def _is_radio(card):
    return card[0] in "XxMm" and re.search(r"\brfmode=1\b", card, re.I) is not None


def schematic_radio_count(path, seen=None):
    """Devices with rfmode=1 in a schematic and the files it includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return 0
    seen.add(path.resolve())
    count = 0
    for card in _cards(path):
        words = card.split()
        if words[0].lower() == ".include":
            count += schematic_radio_count(path.parent / words[1].strip("'\""), seen)
        elif _is_radio(card):
            count += 1
    return count


def core_cards(path, name=CORE):
    """The element cards of one subcircuit of a netlist."""
    inside, cards = False, []
    for card in _cards(path):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return cards
        elif inside:
            cards.append(card)
    raise MeasurementError(f"{path}: no subcircuit {name}")


def _node_count(card):
    if card[0] in "CcRrLl":
        return 2
    return len([word for word in card.split()[1:] if "=" not in word]) - 1


def flat_core_cards(path, name=CORE):
    """The element cards of one subcircuit with the subcircuits it calls from the same netlist
    expanded, as the schematic core calls its blocks.

    An inner net takes the instance's name as a prefix (xamp_rf_mid for rf_mid of Xamp), as the
    extraction names it, and an inner element the instance's name without its X (Xamp_M1_01).
    """
    blocks, inside = {}, None
    for card in _cards(path):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            blocks[inside] = (words[2:], [])
        elif words[0].lower() == ".ends":
            inside = None
        elif inside is not None:
            blocks[inside][1].append(card)

    def expand(cards, calls):
        flat = []
        for card in cards:
            words = card.split()
            block = _model(card) if card[0] in "Xx" else None
            if block not in blocks:
                flat.append(card)
                continue
            if block in calls:
                raise MeasurementError(f"{path}: {block} calls itself")
            ports, inner = blocks[block]
            # Parameters would need their expressions evaluated, which the core's blocks never need
            if any("=" in word for word in words + ports):
                raise MeasurementError(f"{path}: {words[0]} calls {block} with parameters")
            if _node_count(card) != len(ports):
                raise MeasurementError(f"{path}: {words[0]} joins {_node_count(card)} nets to the "
                                       f"{len(ports)} ports of {block}")
            prefix = words[0].lower()
            nets = dict(zip(ports, words[1:]))
            for inner_card in expand(inner, calls | {block}):
                inner_words = inner_card.split()
                count = _node_count(inner_card)
                renamed = [net if net == "0" else nets.get(net, f"{prefix}_{net}")
                           for net in inner_words[1:1 + count]]
                flat.append(" ".join([f"{inner_words[0][0]}{prefix[1:]}_{inner_words[0][1:]}"] + renamed
                                     + inner_words[1 + count:]))
        return flat

    return expand(core_cards(path, name), {name})


def _model(card):
    return [word for word in card.split()[1:] if "=" not in word][-1].lower()


def radio_figures(cells, schematic):
    """Check that the simulated core is the extraction and that each of its RF fingers keeps rfmode=1."""
    devices = [(card, _model(card)) for card in core_cards(cells) if card[0] in "XxMm"]
    mos = [card for card, model in devices if KIT_MOS.fullmatch(model)]
    foreign = sorted({model for _, model in devices if not KIT_MOS.fullmatch(model)} - KIT_PASSIVES)
    if foreign:
        raise MeasurementError(f"{cells}: {CORE} holds subcircuits ({', '.join(foreign)}), "
                               f"so it is the schematic and not the extraction")
    drawn = [card for card in mos if re.search(r"\bpre_layout=0\b", card)]
    if not mos or len(drawn) != len(mos):
        raise MeasurementError(f"{cells}: {len(mos) - len(drawn)} of {len(mos)} transistors of {CORE} "
                               f"lack pre_layout=0, so it is not the extraction")

    expected = schematic_radio_count(schematic)
    found = sum(_is_radio(card) for card in mos)
    if expected == 0:
        raise MeasurementError(f"{schematic}: no device with rfmode=1")
    if found != expected:
        raise MeasurementError(f"{cells}: {found} transistors of {CORE} have rfmode=1, "
                               f"the schematic has {expected}")
    return {"rf_fingers": found, "rf_fingers_without_rfmode": expected - found}
