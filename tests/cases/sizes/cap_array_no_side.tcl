set comp(cc_tiles) 4
