kind = "cells"
[library]
parasitics = "rc"
