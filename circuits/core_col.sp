* core_col
* core with trim_mirror in place of bias_mirror. smp samples vbpc and vcpc onto
* the pixel's own gates; pixel_col ties it to rst, and a DC bench holds it high
* so that the pixel stays on the lines.
.subckt core_col pd rst_pd rst_latch smp vbpc vcpc vdk vddk trim4 trim3 trim2 trim1 trim0 done vdda vss
xreset pd rst_pd vdda vss pd_reset
xcomp pd x1 vbp vcp pdn out vdda vss comparator
xbias vbpc vcpc smp trim4 trim3 trim2 trim1 trim0 pdn x1 vbp vcp vdda vss trim_mirror
xlatch out rst_latch done pdn vdda vss stop_latch
* dark-current copy into pd, off with vdk at vddk
xdark pd vdk vddk dark_source
.ends core_col
