"""Measurements and bench drivers of the Tolvex DAC."""


class MeasurementError(ValueError):
    """The input cannot be measured: it is missing, garbled or out of range."""


class NoValue(Exception):
    """The circuit did not do what the measurement needs, so the figure has no value."""


def run(main, name, figures):
    """Run a bench script: garbled input fails, and a circuit that gave no value prints nan for its figures."""
    import sys

    try:
        main()
    except NoValue as reason:
        for figure in figures:
            print(f"{figure} = nan")
        print(f"{name}: no value, {reason}", file=sys.stderr)
    except MeasurementError as error:
        sys.exit(f"{name}: {error}")
