set comp(tile_um) 20
set clamp(cascode_bypass_tiles) 2.5
