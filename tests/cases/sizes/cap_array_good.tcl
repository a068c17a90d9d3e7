set comp(tile_um) 20
set comp(cc_tiles) 7
set ff(tiles) 1
set adapt(filter_tiles) 4
set clamp(cascode_bypass_tiles) 5
