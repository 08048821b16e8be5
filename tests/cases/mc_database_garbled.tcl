# design database whose rectifier prediction is not a number
photocurrent 1e-09
mismatch {
    ota {offset_mc 6.52}
    lpf {tau_matching 0.0357}
    rectifier {symmetry_mc nan}
}
