"""Figures printed for sign-off."""


class BenchError(Exception):
    """A figure cannot be had: a missing or garbled input, or a read that never happened."""


def report(bench, compute):
    """Print compute()'s figures as 'name = number', or one error line; return the exit code."""
    try:
        found = compute()
    except BenchError as error:
        print(f"Error: {bench}: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
