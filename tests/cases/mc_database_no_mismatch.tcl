# design database written before the mismatch predictions
photocurrent 1e-09
