.subckt anolevel_preamp VDD VSS INP INN OUTP OUTN VC VTH IBIAS PD
xbias VDD VSS IBIAS PD INP INN VCM VMID VBP VBN PDB COPY COPY anolevel_bias
xcore VDD VSS INP INN OUTP OUTN V1 V2 VCM VBP VCMFB O1P O1N anolevel_core
xout VDD VSS O1P O1N OUTP OUTN VCM VBP VCMFB O1P O1N INTEGRAL INTEGRAL anolevel_output_stage
xgain VDD VSS VC VMID E IBIAS V1 V2 VBN VBT VBT PD PDB anolevel_gain_control
xpeak VDD VSS OUTP OUTN VTH VMID E VCM PD PDB VBP VBN KNEE KNEE anolevel_peak_detector
.ends anolevel_preamp
