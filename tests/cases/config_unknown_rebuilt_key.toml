kind = "analog"

[[rebuilt]]
built = "build/gds/comparator_late.gds"
source = "cells/comparator_late.spice"
