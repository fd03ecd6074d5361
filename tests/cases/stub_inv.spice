.subckt sg13g2_inv_1 Y A VDD VSS
by Y VSS V=v(VDD)*(0.5 - 0.5*tanh(20*(v(A) - 0.5*v(VDD))))
bcrowbar VDD VSS I={stub_crowbar}*exp(-((v(A) - 0.5*v(VDD))/0.05)**2)
.ends sg13g2_inv_1
