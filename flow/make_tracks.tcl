# Routing tracks on the cell grid

# Put every routing layer on the 0.48 um site grid across and on a 0.42 um
# grid up, a ninth of the row height, because the platform's own tracks miss
# the cells' grid
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# Take the top metals' tracks from the technology LEF, since only the
# supply grid uses them
make_tracks TopMetal1
make_tracks TopMetal2
