# Routing tracks for the sequencer's flow, in place of the platform's make_tracks.tcl, whose pitches
# (0.48 both ways on Metal1 and Metal3, 0.42 both ways on Metal2 and Metal4, 3.48 by 0.48 on Metal5)
# miss the cells' grid: sites 0.48 um wide, rows 3.78 um (9 x 0.42) high. These are the kit's own
# track plan, $PDK_ROOT/ihp-sg13g2/libs.tech/librelane/sg13g2_stdcell/tracks.info: 0.48 in x and
# 0.42 in y on Metal1 to Metal5 from the die's origin (flow/config.mk puts the core's corner on that
# grid); TopMetal1 and TopMetal2 as there, used only by the platform's power grid.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 2.28 -y_offset 1.64 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
