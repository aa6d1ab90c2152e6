# ==============================================================================
# tracks.tcl                     routing tracks on the cell pin grid
# ==============================================================================

# The platform's tracks miss the pins of the cells, which lie on 0.48 um
# columns and 0.42 um rows from each row's origin. Every layer up to Metal5
# gets that grid, counted from the first row.
set block      [ord::get_db_block]
set dbu        [$block getDbUnitsPerMicron]
set row_origin [[lindex [$block getRows] 0] getOrigin]
set x_offset   [expr {([lindex $row_origin 0] % round(0.48 * $dbu)) / double($dbu)}]
set y_offset   [expr {([lindex $row_origin 1] % round(0.42 * $dbu)) / double($dbu)}]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}

make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
