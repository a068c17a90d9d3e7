set comp(tile_um) 20
set comp(cc_tiles) {4
