# ----------------------------------------------------------------------------
# decks.py  Deck text for the model bench
# ----------------------------------------------------------------------------

import re
from pathlib import Path

REPO   = Path(__file__).resolve().parents[1]
DECKS  = Path(__file__).resolve().parent / "decks"

# Opened inputs of the loops-open core: (subckt, its input ports, new nets)
OPENINGS = [
    ("ota11",      ("vop", "von"), ("o11p", "o11n")),
    ("ota22",      ("v1p", "v1n"), ("a22p", "a22n")),
    ("ota22",      ("vop", "von"), ("o22p", "o22n")),
    ("ota34_core", ("v2p", "v2n"), ("a34p", "a34n")),
]
OPEN_NETS = [net for _, _, nets in OPENINGS for net in nets]


class DeckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------
def fill(name, values):
    """A template of model/decks with every @KEY@ replaced; a key left over is an error."""
    path = DECKS / name
    try:
        text = path.read_text()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error.strerror}")
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z_]+)@", text)))
    if left:
        raise DeckError(f"{path.name}: no value for {', '.join(left)}")
    return text


# ----------------------------------------------------------------------------
# SPICE reading
# ----------------------------------------------------------------------------
def statements(text):
    """Logical lines of SPICE text, comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        line = re.split(r"(?:^|\s)[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip():
            continue
        if line.startswith("+"):
            if not lines:
                raise DeckError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(texts):
    """Port names of every .subckt in the texts, by lower-case name."""
    ports = {}
    for text in texts:
        for line in statements(text):
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1:
                names = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    names.append(word.lower())
                ports.setdefault(words[1].lower(), names)
    return ports


def subckt_body(text, name):
    """The .subckt line and the element lines of one subckt."""
    body = None
    for line in statements(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            body = [line]
        elif body is not None and words[0] == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise DeckError(f"subckt {name} not found" if body is None else f"subckt {name} has no .ends")


# ----------------------------------------------------------------------------
# Loops-open core
# ----------------------------------------------------------------------------
def open_core(biquad_text, port_texts):
    """biquad_core with the inputs of OTA11's and OTA22's VO groups, OTA22's V1
    group and OTA34's V2 group moved onto ports of their own."""
    ports = subckt_ports(port_texts)
    body = subckt_body(biquad_text, "biquad_core")
    head, elements = body[0], body[1:]
    opened = {index: 0 for index in range(len(OPENINGS))}

    lines = []
    for line in elements:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        subckt = nodes[-1].lower() if words[0].lower().startswith("x") and nodes else ""
        for index, (name, inputs, nets) in enumerate(OPENINGS):
            if subckt != name:
                continue
            if name not in ports:
                raise DeckError(f"no definition of subckt {name} gives its ports")
            if len(nodes) - 1 != len(ports[name]):
                raise DeckError(f"{words[0]} connects {len(nodes) - 1} nodes to {name}, "
                                f"which has {len(ports[name])} ports")
            for port, net in zip(inputs, nets):
                if port not in ports[name]:
                    raise DeckError(f"subckt {name} has no port {port}")
                position = 1 + ports[name].index(port)
                words[position] = net
            opened[index] += 1
        lines.append(" ".join(words))

    missing = [f"{OPENINGS[index][0]} {'/'.join(OPENINGS[index][1])}"
               for index, count in opened.items() if count != 1]
    if missing:
        raise DeckError(f"biquad_core must hold exactly one of each opened instance: "
                        f"{', '.join(missing)}")

    head_words = head.split()
    head_words[1] = "biquad_core_open"
    return "\n".join([" ".join(head_words + OPEN_NETS), *lines, ".ends biquad_core_open"]) + "\n"
