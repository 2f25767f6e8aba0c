"""Pieces shared by the layout rule's modules."""

EPSILON = 1e-9


class InputError(Exception):
    """An input the rule cannot judge: missing, garbled or inconsistent with the others."""

    def __init__(self, path, message):
        super().__init__(f"{path}: {message}")


def read_lines(path, what):
    """The lines of a text input, or an InputError that names it as what."""
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise InputError(path, f"{what} file not found")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, f"cannot read {what}: {error}")


def format_point(x, y):
    # Adding zero turns a rounded -0.0 into 0.0
    return f"({round(x, 3) + 0.0:.3f}, {round(y, 3) + 0.0:.3f})"


def label_text(labels):
    return ",".join(sorted(labels)) if labels else "an unlabeled net"
