"""The design note, doc/ldo_sizing.rst, from the study's figures."""


def render(found):
    return "placeholder\n"
