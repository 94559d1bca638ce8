import os

# Signoff runs one bench a core, so numpy's linear algebra keeps to one thread as ngspice does.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")
