# dark_source layout

# Take the drawing procedures shared by the blocks
source [file join [file dirname [info script]] draw.tcl]

# Start from an empty cell
file delete -force dark_source.mag
load dark_source -silent
cellname delete (UNNAMED)
select top cell

# The device has its gate contact on top only and no generator vias,
# so all terminals are plain Metal1.
set plain {nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}

# Placement
#   name  device        w  l  origin x  y      turn  left  right  gate
#   xm1   sg13_hv_pmos  2  6  4.66      1.715  0     vddk  pd     vdk
device xm1 sg13_hv_pmos 4.66 1.715 0 w 2 l 6 {*}$plain

# Tie the n-well to vddk left of the source. The well is widened to keep
# 0.62 um around the tap (NW.e1), and the tap's thick-oxide marker stays
# inside it, so the cell edge is the well edge.
rect nwell 0 0 0.7 3.24
rect hvnsd 0.62 0.62 0.92 2.62
rect hvnsc 0.69 0.69 0.85 2.55

# Join the tap to the source
rect metal1 0.62 0.69 1.6 2.55

# Take the gate to the vdk pin on Metal2 at the top edge
rect metal1 4.47 2.7 4.85 3.14
rect via1 4.55 2.81 4.77 3.03
rect metal2 4.5 2.76 4.82 2.84

# Take the drain to the pd pin on Metal2 at the right edge
rect via1 7.74 1.4 7.96 1.62
rect metal2 7.69 1.35 8.22 1.67

# Label the ports in the schematic's order
pin pd metal2 8.22 1.35 8.62 1.67
pin vdk metal2 4.5 2.84 4.82 3.24
pin vddk metal1 0 0.69 0.62 2.55

# Write the cell and its GDS
writeall force
gds write dark_source
quit -noprompt
