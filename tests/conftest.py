import os

# one BLAS thread when pytest is started by hand too, set before numpy is first imported
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
    os.environ.setdefault(name, "1")
