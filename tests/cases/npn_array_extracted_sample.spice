* npn_array, extracted by Magic
.subckt npn_array BASE C_REF C_S0 C_S1 C_S2 C_S3 C_S4 C_S5 C_S6 C_B0 C_B1 C_B2 C_B3 C_B4 VSS
X0 C_B3 BASE VSS VSS npn13g2 nx=1
X1 C_B3 BASE VSS VSS npn13g2 nx=1
X2 C_B3 BASE VSS VSS npn13g2 nx=1
X80 VSS VSS VSS VSS npn13g2 nx=1
X81 VSS VSS VSS VSS npn13g2 nx=1
X2306 C_REF BASE VSS VSS npn13g2 nx=1
X3135 C_B4 BASE VSS VSS npn13g2 nx=1 selft=1
X3136 C_S2 BASE VSS VSS npn13g2
+ nx=1
Cw13 BASE VSS 2.71626e-12
Cw14 C_B0 C_B1 1.024e-13
Cw27 C_B1 C_B2 3.9024e-13
.ends npn_array
