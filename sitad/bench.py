"""Bench output."""

import sys


def report(name, value):
    """Print one figure as signoff reads it, past any redirection of stdout."""
    print(f"{name} = {value:.6g}", file=sys.__stdout__, flush=True)


def note(text):
    print(f"# {text}", file=sys.__stdout__, flush=True)
