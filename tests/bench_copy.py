"""Copies of a bench deck without the project's levels, for stand-ins to take their place"""


def without_levels(deck, text):
    """The lines of deck's text with the includes of spice/ dropped and its own fixtures found by path."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if words[1].startswith("../spice/"):
                continue
            line = f".include {(deck.parent / words[1]).resolve()}"
        lines.append(line)
    return lines
