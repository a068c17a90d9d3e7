set comp(tile_um) 25
set comp(cc_tiles) 4
