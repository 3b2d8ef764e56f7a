"""Adjudo: SKY130 WTA/LTA classifier tile. Python drives ngspice/Magic/netgen/KLayout and judges."""
