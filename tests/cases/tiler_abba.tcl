# input pair as one ABBA row of four unit leaves
# every unit is drawn alike and carries its gate pin at the centre

tiles {{inp_west inn_west inn_east inp_east}}

leaves {
    inp_west {
        name inp_west
        box {0 0 1.84 3.68}
        pins {{INP 0.92 1.84}}
        rails {VSS {0 0.48}}
    }
    inn_west {
        name inn_west
        box {0 0 1.84 3.68}
        pins {{INN 0.92 1.84}}
        rails {VSS {0 0.48}}
    }
    inn_east {
        name inn_east
        box {0 0 1.84 3.68}
        pins {{INN 0.92 1.84}}
        rails {VSS {0 0.48}}
    }
    inp_east {
        name inp_east
        box {0 0 1.84 3.68}
        pins {{INP 0.92 1.84}}
        rails {VSS {0 0.48}}
    }
}
