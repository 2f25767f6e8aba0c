"""Pieces shared by the layout rule's modules."""

EPSILON = 1e-9


class InputError(Exception):
    """An input the rule cannot judge: missing, garbled or inconsistent with the others."""

    def __init__(self, path, message):
        super().__init__(f"{path}: {message}")


def format_point(x, y):
    # Adding zero turns a rounded -0.0 into 0.0
    return f"({round(x, 3) + 0.0:.3f}, {round(y, 3) + 0.0:.3f})"


def label_text(labels):
    return ",".join(sorted(labels)) if labels else "an unlabeled net"
