# =============================================================================
# __init__.py  Two-port model of the LNA
# =============================================================================

import os

# The harmonic balance solves many small dense systems, which a threaded
# BLAS slows down by a factor of about 50 on a shared machine. This takes
# effect only when numpy is first imported through this package.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
