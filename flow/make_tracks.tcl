# Routing tracks on the cells' grid: the 0.48 um site in x and a ninth of the 3.78 um row in y,
# on Metal1 to Metal5, where the platform's own tracks miss it ('signoff help closing').
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
# The top metals keep the technology LEF's pitch and offset.
make_tracks TopMetal1
make_tracks TopMetal2
