# pd_reset layout

# Take the drawing procedures shared by the blocks
source [file join [file dirname [info script]] draw.tcl]

# Start from an empty cell
file delete -force pd_reset.mag
load pd_reset -silent
cellname delete (UNNAMED)
select top cell

# The device has its gate contact on top only and no generator vias,
# so all terminals are plain Metal1.
set plain {nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}

# Placement
#   name  device        w    l     origin x  y    turn  left  right  gate
#   xm1   sg13_hv_nmos  1.2  0.45  1.3       2.15 0     vdda  pd     rst
device xm1 sg13_hv_nmos 1.3 2.15 0 w 1.2 l 0.45 {*}$plain

# Tie the substrate under the vss rail
rect hvpsd 0.5 0.27 2.1 0.59
rect hvpsc 0.58 0.35 2.02 0.51

# Tie the drain to vdda around the left of the gate contact
rect metal1 0.3 1.525 1.015 1.685
rect metal1 0.3 1.525 0.56 3.9

# Take the gate to the rst pin on Metal2 at the left edge
rect metal1 1.1 2.795 1.5 3.25
rect via1 1.19 2.975 1.41 3.195
rect metal2 0.4 2.925 1.46 3.245

# Take the source to the pd pin on Metal2 at the right edge, 1.955 um
# under the top as before the device was widened, so core's wiring holds
rect metal1 1.585 2.385 2.41 2.625
rect via1 2.14 2.395 2.36 2.615
rect metal2 2.09 2.345 2.2 2.665

# Label the ports in the schematic's order
pin pd metal2 2.2 2.345 2.6 2.665
pin rst metal2 0 2.925 0.4 3.245
pin vdda metal1 0 3.82 2.6 4.3
pin vss metal1 0 0 2.6 0.57

# Write the cell and its GDS
writeall force
gds write pd_reset
quit -noprompt
