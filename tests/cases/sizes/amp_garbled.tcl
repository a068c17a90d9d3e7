set amp(tail_units) 8
set amp(sink_units) {5
