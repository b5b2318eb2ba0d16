* The cells of bench bias_startup
* bhira_bias, extracted by Magic
.subckt bhira_bias NBIAS VHV VDD VSS
.ends bhira_bias
