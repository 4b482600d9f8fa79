# The specification's part, for the case where the kit comes by include.
kind = "cells"
kit = "ihp-sg13g2"
