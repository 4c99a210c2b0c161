# ============================================================================
# __init__.py : measurement scripts for the lectia benches
# ============================================================================
import os

# Keep BLAS to one thread before numpy loads, since benches run side by side.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
