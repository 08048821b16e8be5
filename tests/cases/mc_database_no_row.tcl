# design database whose lpf block lacks its row
photocurrent 1e-09
mismatch {
    ota {offset_mc 6.52}
    lpf {tau_error 12}
    rectifier {symmetry_mc 6.9}
}
