# Inputs of the project's measurements: a missing or garbled input fails

import os


class InputError(Exception):
    """A measurement input that is missing or cannot be read."""


def require_file(path):
    """Raise InputError unless path is a file."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
