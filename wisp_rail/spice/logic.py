"""Values of the Verilog-style expressions of the cell descriptions."""

import re
from functools import lru_cache


class LogicError(ValueError):
    pass


class Bit:
    def __init__(self, value):
        self.value = int(value)

    def __and__(self, other):
        return Bit(self.value & other.value)

    def __or__(self, other):
        return Bit(self.value | other.value)

    def __xor__(self, other):
        return Bit(self.value ^ other.value)

    def __invert__(self):
        return Bit(1 - self.value)


TOKENS = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!&|^()]))")


@lru_cache(maxsize=None)
def compiled(expression):
    """The expression as Python over Bit values, with the names it reads."""
    pieces = []
    names = set()
    position = 0
    text = expression.strip()
    if not text:
        raise LogicError("empty expression")
    while position < len(text):
        match = TOKENS.match(text, position)
        if not match or match.end() == position:
            raise LogicError(f"cannot read {expression!r} at {text[position:]!r}")
        name, constant, operator = match.groups()
        if name:
            names.add(name)
            pieces.append(f"_[{name!r}]")
        elif constant:
            pieces.append("_one" if constant == "1" else "_zero")
        else:
            pieces.append("~" if operator == "!" else operator)
        position = match.end()
    try:
        code = compile(" ".join(pieces), expression, "eval")
    except SyntaxError as error:
        raise LogicError(f"cannot read {expression!r}") from error
    return code, frozenset(names)


def evaluate(expression, values):
    """Value (0 or 1) of a Verilog-style expression of names, 0, 1, ! & ^ | and brackets."""
    code, names = compiled(expression)
    unknown = sorted(names - set(values))
    if unknown:
        raise LogicError(f"{expression!r} names {unknown[0]}, which is no pin of the cell")
    scope = {"_": {key: Bit(value) for key, value in values.items()}, "_one": Bit(1), "_zero": Bit(0)}
    try:
        result = eval(code, {"__builtins__": {}}, scope)
    except TypeError as error:
        raise LogicError(f"cannot evaluate {expression!r}") from error
    if not isinstance(result, Bit):
        raise LogicError(f"{expression!r} is not a logic expression")
    return result.value
