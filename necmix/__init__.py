"""necmix: analog layout primitives for IHP SG13G2, and the quadrature down-mixer built from them."""
