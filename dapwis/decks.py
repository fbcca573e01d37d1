import hashlib
import re
from importlib import resources

PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
INCLUDE = re.compile(r"^\{\{include (\w+)\}\}\n", re.MULTILINE)


# ngspice 45 stops a compose line with more than 998 values ("compose: too many args") and runs
# on without the vector. Every deck vector ends in a 0, so a vector holds at most 997 values.
COMPOSE_MOST = 997


class DeckError(ValueError):
    pass


def template_text(name):
    return resources.files("dapwis").joinpath("decks", f"{name}.sp").read_text()


def template_hash(name):
    return hashlib.sha256(template_text(name).encode()).hexdigest()


def render(name, values):
    # A line {{include PART}} takes the text of the template PART, which shares one block
    # between decks.
    text = INCLUDE.sub(lambda match: template_text(match.group(1)), template_text(name))
    missing = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise DeckError(f"deck {name} needs values for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def numbers(values, scale=1.0):
    # A negative value goes in parentheses, since ngspice reads "compose v values 3 -2" as the
    # one value 3 - 2.
    values = list(values)
    if len(values) > COMPOSE_MOST:
        raise DeckError(f"a deck vector of {len(values)} values is longer than ngspice's compose takes "
                        f"({COMPOSE_MOST} and the closing 0)")
    return " ".join(f"({value * scale:.9g})" if value * scale < 0 else f"{value * scale:.9g}" for value in values)


# CIRCUIT AROUND THE CELL

def circuit(cell, arc, state, vdd, input_rest, load=1e-15):
    lines = []
    for pg in cell["pg_pins"]:
        level = vdd if pg["pg_type"] in ("primary_power", "nwell") else 0.0
        lines.append(f"v{pg['name'].lower()} {pg['name']} 0 {level:g}")
    for pin, level in sorted(state.items()):
        lines.append(f"vside_{pin.lower()} {pin} 0 {vdd * level:g}")
    lines.append(f"vin {arc['related_pin']} 0 pwl(0 {input_rest:g} 1n {input_rest:g})")
    lines.append(f"xdut {' '.join(cell['ports'])} {cell['name']}")
    lines.append(f"cload {arc['pin']} 0 {load:g}")
    return "\n".join(lines)
