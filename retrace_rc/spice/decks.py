from importlib import resources
from string import Template


def template(name: str) -> Template:
    text = resources.files("retrace_rc.spice").joinpath("templates", name).read_text()
    return Template(text)


def fill(name: str, **values) -> str:
    return template(name).substitute(**values)
