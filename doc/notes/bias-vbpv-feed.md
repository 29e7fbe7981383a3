# Bias: vbpv feed at low VDS

The vbpv diode (pmos_rvt l=42n nfin=2 at 20 uA) leaves its feed only about 0.08 V of VDS at ss and 125 C. A plain NMOS mirror of the core reference lost 27 % of the current there (14.5 uA).

The feed is now an nmos_slvt mirror run at about 0.25 uA a fin, so it stays close to weak inversion and saturates within a few VT. The diode carries 19.5 uA at tt, 17.7 uA at ss and 20.2 uA at ff. A servo would hold 20 uA exactly and is left for a later cut.
