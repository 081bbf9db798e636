# LEAF TABLE
# Pitches and pin centres in um, lower-left origin. A pin is {name x y layer}.
# shared lists the ports that every group of an array shares, groups the most
# groups a leaf takes and dummy the leaf of its dummy units. The routing of
# each leaf is in tcl/straps.tcl.
namespace eval mocra {
    variable leaves [dict create]

    dict set leaves res_unit {
        width 1.0 height 13.5 ring ptap kind res
        pins {{A 0.5 1.5 metal1} {B 0.5 12.0 metal1}}
        ports {A B SUB}
        shared {} groups 8 dummy res_unit
    }
    dict set leaves res_unit_wide {
        width 1.34 height 8.12 ring ptap kind res
        pins {{A 0.67 1.5 metal1} {B 0.67 6.62 metal1}}
        ports {A B SUB}
        shared {} groups 8 dummy res_unit_wide
    }
    dict set leaves cap_unit {
        width 8.0 height 8.0 ring ptap kind cap
        pins {{TOP 4.0 4.0 metal4} {BOT 0.45 4.0 metal3}}
        ports {TOP BOT}
        shared {} groups 8 dummy cap_unit
    }

    # transistor leaves, 3.3 um high so that rows abut
    dict set leaves npair_unit {
        width 2.25 height 3.3 ring ptap kind mos
        pins {{DA 0.335 1.5 metal1} {GA 0.73 3.005 metal1} {S 1.125 1.5 metal1}
              {GB 1.52 3.005 metal1} {DB 1.915 1.5 metal1}}
        ports {DA GA DB GB S SUB}
        shared {DA GA DB GB S} groups 2 dummy ndummy
    }
    dict set leaves ppair_unit {
        width 2.25 height 3.3 ring ntap kind mos
        pins {{DA 0.335 1.5 metal1} {GA 0.73 3.005 metal1} {S 1.125 1.5 metal1}
              {GB 1.52 3.005 metal1} {DB 1.915 1.5 metal1}}
        ports {DA GA DB GB S SUB}
        shared {DA GA DB GB S} groups 2 dummy pdummy
    }
    dict set leaves nmirror_finger {
        width 1.96 height 3.3 ring ptap kind mos
        pins {{D 0.335 1.5 metal1} {G 0.98 3.005 metal1} {S 0.98 0.15 metal1}}
        ports {D G S SUB}
        shared {S} groups 8 dummy ndummy
    }
    dict set leaves pmirror_finger {
        width 1.96 height 3.3 ring ntap kind mos
        pins {{D 0.335 1.5 metal1} {G 0.98 3.005 metal1} {S 0.98 0.15 metal1}}
        ports {D G S SUB}
        shared {S} groups 8 dummy pdummy
    }
    dict set leaves ppair_long {
        width 5.25 height 3.3 ring ntap kind mos
        pins {{DA 0.335 1.5 metal1} {GA 1.48 3.005 metal1} {S 2.625 1.5 metal1}
              {GB 3.77 3.005 metal1} {DB 4.915 1.5 metal1}}
        ports {DA GA DB GB S SUB}
        shared {DA GA DB GB S} groups 2 dummy pdummy
    }
    dict set leaves nmirror_long {
        width 4.96 height 3.3 ring ptap kind mos
        pins {{D 0.335 1.5 metal1} {G 2.48 3.005 metal1} {S 2.48 0.15 metal1}}
        ports {D G S SUB}
        shared {S} groups 8 dummy ndummy
    }
    dict set leaves pmirror_long {
        width 4.96 height 3.3 ring ntap kind mos
        pins {{D 0.335 1.5 metal1} {G 2.48 3.005 metal1} {S 2.48 0.15 metal1}}
        ports {D G S SUB}
        shared {S} groups 8 dummy pdummy
    }
    dict set leaves ndummy {
        width 1.46 height 3.3 ring ptap kind mos
        pins {{TIE 0.73 3.005 metal1}}
        ports {TIE SUB}
        shared {TIE} groups 1 dummy ndummy
    }
    dict set leaves pdummy {
        width 1.46 height 3.3 ring ntap kind mos
        pins {{TIE 0.73 3.005 metal1}}
        ports {TIE SUB}
        shared {TIE} groups 1 dummy pdummy
    }

    # ring pieces, drawn as horizontal edges
    # The ntap pieces' n-well reaches 0.18 um past their box on every side, to
    # enclose the n+ tap, so an ntap ring is that much larger than its size.
    variable ring_pieces {
        ptap {corner ptap_corner edge ptap_edge width 0.5 length 1.0 net VSS well ""}
        ntap {corner ntap_corner edge ntap_edge width 0.5 length 1.0 net NW well nwell}
    }

    # least space from the array's box to the ring's inner edge
    variable ring_clearance 0.5
}
