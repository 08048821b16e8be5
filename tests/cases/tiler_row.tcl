# three pfet leaves already placed west to east on a shared base
# pmirror_b draws no VSS rail, which its neighbours must not mind

pmirror_a {
    name pmirror_a
    box {0 0 3.68 5.52}
    pins {{OUT 1.84 2.76}}
    rails {VSS {0 0.48} VDD {5.04 5.52}}
    wells {nwell {2.76 5.52}}
}
pmirror_b {
    name pmirror_b
    box {3.68 0 6.44 5.52}
    pins {{IBIAS 4.6 2.76}}
    rails {VDD {5.04 5.52}}
    wells {nwell {2.76 5.52}}
}
tap {
    name tap
    box {6.44 0 7.36 5.52}
    pins {}
    rails {VSS {0 0.48} VDD {5.04 5.52}}
    wells {nwell {2.76 5.52}}
}
