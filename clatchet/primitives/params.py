# PCell parameter strings

import re

from clatchet import template as t

NUMBER = re.compile(r"^\s*([0-9]+(?:\.[0-9]*)?|\.[0-9]+)\s*(u|um|n|nm)?\s*$")


class ParameterError(ValueError):
    pass


def parse_width(name, text):
    match = NUMBER.match(str(text))
    if not match:
        raise ParameterError(f"{name} = {text!r} is not a width such as '0.74u'")
    value = float(match.group(1))
    if match.group(2) in ("n", "nm"):
        value /= 1000
    if not t.on_grid(value):
        raise ParameterError(f"{name} = {text!r} is off the {t.GRID * 1000:.0f} nm grid")
    value = t.snap(value)
    if value < t.KIT_MIN_WIDTH:
        raise ParameterError(f"{name} = {text!r} is below the kit minimum of {t.KIT_MIN_WIDTH}u")
    return value


def parse_count(name, text, largest=None):
    match = re.match(r"^\s*([+-]?[0-9]+)\s*$", str(text))
    if not match:
        raise ParameterError(f"{name} = {text!r} is not a whole number")
    value = int(match.group(1))
    if value < 1:
        raise ParameterError(f"{name} = {text!r} is below one")
    if largest is not None and value > largest:
        raise ParameterError(f"{name} = {text!r} is above the largest of {largest}")
    return value
