# Routing tracks on the standard cells' grid: 0.48 um in x (the site's width) and 0.42 um
# in y (a ninth of the row's 3.78 um) on Metal1 to Metal5. The platform's make_tracks.tcl
# gives each layer one pitch in both directions (0.48 on Metal1 and Metal3, 0.42 on Metal2
# and Metal4), which misses that grid in one direction. TopMetal1 and TopMetal2 as the
# platform has them.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
