"""Layout generators: kit devices from the kit's own generators, everything else drawn with gdstk."""
