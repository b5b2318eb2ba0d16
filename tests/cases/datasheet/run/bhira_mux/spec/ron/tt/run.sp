* run at tt
.param vhv=9.5
.include cells.spice
XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core
