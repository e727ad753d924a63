# Finger-array fixtures of the coupling check (gravik/coupling.tcl): the
# finger kinds and spacings that the cells draw. Each is an array of
# `fingers` parallel fingers, `width` wide at `spacing`, on the kit layers
# `layers` (several layers: stacked, one net per finger, joined by vias at
# the finger's bottom end). The check extracts each with Magic at every RC
# style, at two finger lengths, and compares the coupling per um of facing
# edge between the fingers of `pair` (the middle finger and its neighbour)
# with the two-dimensional field solve of the cross-section.
# A cell's description names the fixture of its own finger kind (key
# `fingers`); its margin table gains a row at the field-solved coupling.
set fixtures {
    li1_array {
        title "li1 array, 0.17 um wide at 0.17 um (li1's least width and spacing)"
        layers {li1} width 0.17 spacing 0.17 fingers 5 pair {f1 f2}
    }
    met1_array {
        title "met1 array, 0.14 um wide at 0.14 um"
        layers {met1} width 0.14 spacing 0.14 fingers 5 pair {f1 f2}
    }
    met1met2_array {
        title "met1+met2 stacked array, 0.14 um wide at 0.14 um (the AND3-OR3's coupling field)"
        layers {met1 met2} width 0.14 spacing 0.14 fingers 5 pair {f1 f2}
    }
}
