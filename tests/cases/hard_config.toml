include = "spec/newt.limits.toml"

[library]
cells = ["hard_latch", "hard_gate"]
layout = "cells/{cell}/{cell}.mag"

[[rebuilt]]
committed = "lef/*.lef"
built = "build/lef/*.lef"
