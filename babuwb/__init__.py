import os

# Hold BLAS to one thread unless the caller chose otherwise. Benches run their
# post scripts side by side, and the spline solve gains nothing from threads.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")


class MeasurementError(Exception):
    """A figure cannot be taken from the run's files."""
