"""ngspice runs for the tests"""

from cim import spice
from cim.spice import printed  # noqa: F401


def run_ngspice(text, folder, timeout=900):
    """Run a deck on one thread and return its output, failing the test on any error."""
    try:
        return spice.run(text, folder, timeout=timeout)
    except spice.SimulationError as error:
        raise AssertionError(str(error)) from error
