set comp(tile_um) 20
set ff(tiles) 1
