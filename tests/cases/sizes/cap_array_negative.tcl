set comp(tile_um) 20
set adapt(filter_tiles) -2
