#!/usr/bin/env python3
"""Agreement of the loop model with the transistors on a phase step."""

import argparse
import math
import sys

# the simulator's own line after $finish, the only one besides the sequence
FINISH_MARK = "$finish called at"


class AgreementError(ValueError):
    pass


def read_errors(text, source="model output"):
    """REF-to-FB errors printed as 'error K SECONDS' for K = 0, 1, 2, ... and
    closed by 'done'."""
    errors = []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or FINISH_MARK in line:
            continue
        where = f"{source}:{number}"
        if finished:
            raise AgreementError(f"{where}: line after done: {line!r}")
        if fields == ["done"]:
            finished = True
            continue
        if len(fields) != 3 or fields[0] != "error":
            raise AgreementError(f"{where}: not an error line: {line!r}")
        try:
            index = int(fields[1])
            value = float(fields[2])
        except ValueError as error:
            raise AgreementError(f"{where}: {error}") from error
        if index != len(errors):
            raise AgreementError(f"{where}: edge {index} where {len(errors)} was due")
        if not math.isfinite(value):
            raise AgreementError(f"{where}: error is not finite")
        errors.append(value)
    if not finished:
        raise AgreementError(f"{source}: no done line, the run did not finish")
    if not errors:
        raise AgreementError(f"{source}: no errors")
    return errors


def read_error_file(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise AgreementError(f"cannot read {path}: {error}") from error
    return read_errors(text, path)


def gap_pct(model_errors, circuit_errors, initial_error, minimum=8):
    """Largest |model - circuit| over the edges both sequences hold, from the
    first edge pair on, as a percentage of |initial_error|."""
    if not math.isfinite(initial_error) or initial_error == 0:
        raise AgreementError(f"initial error {initial_error!r} cannot scale the gap")
    count = min(len(model_errors), len(circuit_errors))
    if count < minimum:
        raise AgreementError(f"{count} edges in common, at least {minimum} needed")
    gaps = []
    for model, circuit in zip(model_errors[:count], circuit_errors[:count]):
        if not (math.isfinite(model) and math.isfinite(circuit)):
            raise AgreementError("an error in the sequences is not finite")
        gaps.append(abs(model - circuit))
    return 100.0 * max(gaps) / abs(initial_error)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", help="model_step output")
    parser.add_argument("circuit", help="the transistor run's errors in the same form")
    parser.add_argument("--initial-error", type=float, required=True, help="s")
    parser.add_argument("--minimum", type=int, default=8, help="edges both must hold")
    arguments = parser.parse_args(argv)
    gap = gap_pct(read_error_file(arguments.model), read_error_file(arguments.circuit),
                  arguments.initial_error, arguments.minimum)
    print(f"model_error_pct = {gap:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AgreementError as error:
        print(f"model agreement failed: {error}", file=sys.stderr)
        sys.exit(1)
