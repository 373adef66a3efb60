.subckt gw_sensor NWTAP PWTAP TRIM0 TRIM1 TRIM2 TRIM3 RST INJ_P INJ_N ALARM_IN FLAG ALARM VDD VSS
XBBICS NWTAP PWTAP TRIM0 TRIM1 TRIM2 TRIM3 RST POR ALARM_IN FLAG ALARM VDD VSS gw_bbics
XPORHOLD VDD VSS POR gw_porhold
XINJECTOR NWTAP PWTAP INJ_P INJ_N VDD VSS gw_injector
.ends gw_sensor
