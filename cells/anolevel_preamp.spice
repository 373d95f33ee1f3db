.subckt anolevel_preamp VDD VSS INP INN OUTP OUTN VC VTH IBIAS PD
xbias VDD VSS IBIAS PD INP INN VCM VA VA VMID VBP VBN PDB anolevel_bias
xcore VDD VSS INP INN OUTP OUTN V1 V2 VA VBP VCMFB O1P O1N anolevel_core
xout VDD VSS O1P O1N OUTP OUTN VCM VBP VCMFB anolevel_output_stage
xgain VDD VSS VC VMID E VA V1 V2 VBN anolevel_gain_control
xpeak VDD VSS OUTP OUTN VTH VMID E PD PDB VBP VBN anolevel_peak_detector
.ends anolevel_preamp
