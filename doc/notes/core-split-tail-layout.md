# Core layout for the split tail

The tail mirror now holds a fixed part (gate nbias) and a regulated part (gate
nreg) of 17 units each. In layout/core.py the two parts alternate finger by
finger, mirrored about the axis, so each part has half its fingers on each
side and its centroid on the axis. The references xref and xregref sit side
by side at the centre, and a dummy closes each end. Every part finger has its
own gate contact below the row, on the nbias track or on the nreg track one
pitch lower, so neither gate net crosses the tail's Metal2 and Metal3 above
the row. The unit counts and the finger width are constants at the top of
the script, and the row splits into islands by itself where an odd count
leaves a tail strip against a reference or a dummy.

The wiring is sized for 34 units of 60 uA (2.04 mA), with one side of the pair
carrying all of it at full swing. Three parts of the old drawing, sized for
1.2 mA, fell short of that. We found them by recomputing the script's current
budgets before any run.

| Place | As drawn for 24 units | Fix |
|---|---|---|
| dn track (Metal2, 0.6 um) | left 2 um off the island's centre, so its longer half carried about 1.4 mA against 1.2 mA | dn leaves at the island's centre and jogs to its pad on Metal3 above the pair |
| dp risers and dp pad | 2 Via2 cuts (0.8 mA) for up to 1.02 mA a half device, 4 Via4 cuts (1.6 mA) for 2.04 mA | cut counts follow the side's current |
| vss pin | at the left edge, so the left half of the ring carried more than the half that the rails are sized for | the pin sits on the axis |

The wider tap rails (1.17 um, from the larger supply current) then broke the
Metal1 space between the bottom rail and the divider's lower heads
(M1.b and M1.e, `signoff run signoff/core.toml --only drc,lvs`, before the
fix). The rails under and over the divider are now placed from the rail's own
width and wide-line space as well as from the tap's implant spaces. The rail
above the divider would have failed the same way at 37 units (1.26 um rails).
