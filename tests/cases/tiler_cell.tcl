# drawn leaves of a two-row cell, each in its own coordinates
# pair_b and pmirror_b are drawn away from the origin

tiles {{pair_a pair_b} {pmirror_a pmirror_b tap}}

leaves {
    pair_a {
        name pair_a
        box {0 0 5.52 4.6}
        pins {{INP 1.38 2.3} {INN 4.14 2.3}}
        rails {VSS {0 0.48}}
        wells {}
    }
    pair_b {
        name pair_b
        box {-0.92 0.46 0.92 5.06}
        pins {{TAIL 0 2.76}}
        rails {VSS {0.46 0.94}}
        wells {}
    }
    pmirror_a {
        name pmirror_a
        box {0 0 3.68 5.52}
        pins {{OUT 1.84 2.76}}
        rails {VSS {0 0.48} VDD {5.04 5.52}}
        wells {nwell {2.76 5.52}}
    }
    pmirror_b {
        name pmirror_b
        box {0.46 -0.46 3.22 5.06}
        pins {{IBIAS 1.38 2.3}}
        rails {VDD {4.58 5.06}}
        wells {nwell {2.3 5.06}}
    }
    tap {
        name tap
        box {0 0 0.92 5.52}
        pins {}
        rails {VSS {0 0.48} VDD {5.04 5.52}}
        wells {nwell {2.76 5.52}}
    }
}
