"""feltap measurement, trim procedure, model and layout rules."""

import os

# one BLAS thread, since benches run side by side on every core and the model's
# matrices are small
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
