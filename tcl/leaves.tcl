# LEAF TABLE
# Pitches and pin centres in um, lower-left origin. A pin is {name x y layer}.
namespace eval mocra {
    variable leaves [dict create]

    dict set leaves res_unit {
        width 1.0 height 13.5 ring ptap kind res
        pins {{A 0.5 1.5 metal1} {B 0.5 12.0 metal1}}
        ports {A B SUB}
    }
    dict set leaves cap_unit {
        width 8.0 height 8.0 ring ptap kind cap
        pins {{TOP 4.0 4.0 metal4} {BOT 0.45 4.0 metal3}}
        ports {TOP BOT}
    }

    # ring pieces, drawn as horizontal edges
    variable ring_pieces {
        ptap {corner ptap_corner edge ptap_edge width 0.5 length 1.0 net VSS}
    }

    # least space from the array's box to the ring's inner edge
    variable ring_clearance 0.5
}
