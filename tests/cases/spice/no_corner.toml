kind = "cells"

[library]
cells = ["osh_ce2"]
