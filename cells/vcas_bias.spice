.subckt vcas_bias VDD VSS IBIAS VCAS EN ENB

* REPLICA
* IBIAS carries four reference units, 12.8 uA at tt, in WAKE and in RUN alike, so the
* collectors do not move when the start bias drops out. The start bias adds two
* copies during PRE only, to raise VCAS before the reference is up; PRE ends six
* periods before the code load. The replica's resistance, about 36 kohm with XRF,
* and the bypass capacitor below set how fast VCAS comes back after the load's kick.
XM1 IBIAS IBIAS SRC VSS sg13_hv_nmos w=128u l=0.5u ng=16 ; reference group cascode's current density, 1 um per 100 nA
XR1 SRC VSS VSS rppd w=1u l=121u ; 31.2 kohm, 0.4 V at tt that tracks the reference resistor
XRF IBIAS VCAS VSS rppd w=1u l=20u ; 5.2 kohm, keeps gate-line kicks off the replica

* GATE-LINE BYPASS
* The code load swings the cascode drains by up to 0.8 V while the dump line follows
* IOUT. The kick on VCAS moves every collector line, and the array's collector-base
* capacitance carries it into the base line. The capacitor keeps the kick small: with
* 1 pF and half the replica current, wake-up at code 200 took up to 1.66 us at the hot
* crossings, with 2 pF up to 1.59 us, with 3 pF at most 1.41 us everywhere.
XCV VSS VCAS VSS VSS sg13_hv_nmos w=48u l=14u ; about 3 pF once VCAS is above threshold, less while it rises

* POWER-DOWN
XMD1 VCAS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMD2 IBIAS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends
