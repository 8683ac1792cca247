"""necmix's layout primitives: each one function that draws one cell from the kit's PCells."""
