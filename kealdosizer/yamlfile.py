import re
from pathlib import Path

import yaml


class YamlError(ValueError):
    pass


class Loader(yaml.SafeLoader):
    pass


# PyYAML follows YAML 1.1, where a float needs a dot, so 10e-3 would load as a
# string. YAML 1.2 and every designer read it as a number.
Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?(?:[0-9][0-9_]*)(?:\.[0-9_]*)?[eE][-+]?[0-9]+$"),
    list("-+0123456789"),
)


def loads(text, where="<text>"):
    try:
        return yaml.load(text, Loader=Loader)
    except yaml.YAMLError as error:
        raise YamlError(f"{where}: not readable as YAML: {error}") from error


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise YamlError(f"{path}: {error.strerror or error}") from error
    return loads(text, str(path))
