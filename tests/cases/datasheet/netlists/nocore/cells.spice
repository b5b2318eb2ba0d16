* The cells of bench clamp_iv
* bhira_clamp
.subckt bhira_clamp TOP BOT
.ends bhira_clamp
