# design database with a prediction for every mismatch row
photocurrent 1e-09
mismatch {
    ota {offset_mc 6.52}
    lpf {tau_matching 0.0357}
    rectifier {symmetry_mc 6.9}
    offsets {offset_low_mc 3.0 offset_high_mc 6.0}
}
