# Area table of the pixel. The spec holds ab_pixel less its photodiode to
# at most 5000 um2; retina area checks each line's budget against the
# budget of the block it names and prints the drawn box beside it.

cell ab_pixel
limit 5000

lines {
    mim_array {
        budget 1350
        about {MiM units in one array with its capm.11 keep-out ring: 16 for the photoreceptor and 29 for the filter}
    }
    photoreceptor {
        budget 200
        about {photoreceptor core devices, about 9}
    }
    ota {
        budget 630
        block ota
        about {the filter's ota at its best figure: 300 would not hold the offset row}
    }
    motion_unit {
        budget 2170
        about {about 70 devices with dummies: pair halves, tails, single-ending and summing mirrors, four rectifiers and their masters; 2500 less what the ota takes past its 300}
        parts {
            rectifier {count 4 budget 420 block rectifier}
            doubled_pair {count 4 budget 120 block doubled_pair}
        }
    }
    routing {
        budget 650
        about {wiring outside the array}
    }
}
