# ---------------------------------------------------------------------------
# make_tracks.tcl   routing tracks on the standard cell grid
# ---------------------------------------------------------------------------

# The platform's tracks miss the cells' grid. These follow the 0.48 um site
# width and the 0.42 um row pitch on every layer that carries signals.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# power layers
make_tracks TopMetal1
make_tracks TopMetal2
