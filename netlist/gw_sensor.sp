.subckt gw_sensor NWTAP PWTAP TRIM0 TRIM1 TRIM2 TRIM3 RST INJ_P INJ_N ALARM_IN FLAG ALARM VDD VSS
XWELLBIAS VDD VSS PWREF HOLDP HOLDN HOLDR gw_wellbias
XBBICS NWTAP PWTAP PWREF HOLDP HOLDN HOLDR TRIM0 TRIM1 TRIM2 TRIM3 RST POR ALARM_IN FLAG ALARM VDD VSS gw_bbics
XPORHOLD VDD VSS HOLDP POR gw_porhold
XINJECTOR NWTAP PWTAP INJ_P INJ_N VDD VSS gw_injector
.ends gw_sensor
