# ssd_vref_n1: the V_REF capacitor shrunk below the 5x rule.  Three of the
# four capacitor fingers (MCA, MCB lower row; MCC upper row; each 0.65/2.0)
# lose their gate, and the fourth (MCD) keeps only the last 0.15 um of its
# 2.0 um gate (the rest becomes plain VGND diffusion).  About 40 fF becomes
# about 1 fF, under 5 x MB1's source/drain capacitance (0.44-0.61 fF): the
# vref_dc check (capacitor ratio from the extracted devices) must fail.
proc damage {} {
    # (Magic locks the standard-cell device types: erase does nothing without this)
    tech unlock *
    cut scnfet 0.43 0.235 2.43 0.885
    cut scnfet 2.71 0.235 4.71 0.885
    cut scnfet 0.43 4.555 2.43 5.205
    cut scnfet 2.71 4.555 4.56 5.205
    add ndiff  2.71 4.555 4.56 5.205
}
