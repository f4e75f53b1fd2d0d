* sibvref testbench fixture

* trim pins, static, from the 1.8 V domain through 1 kOhm; they follow vdd, which they share
Etrim0 trim0_drive 0 vdd 0 {trim_code-2*floor(trim_code/2)}
Etrim1 trim1_drive 0 vdd 0 {floor(trim_code/2)-2*floor(trim_code/4)}
Etrim2 trim2_drive 0 vdd 0 {floor(trim_code/4)-2*floor(trim_code/8)}
Etrim3 trim3_drive 0 vdd 0 {floor(trim_code/8)-2*floor(trim_code/16)}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k

* loads: ADC reference input, ADC sampling capacitor, tester pin
Cload_vref vref 0 2p
Cload_vtemp vtemp 0 2p
Rload_tp tp_out 0 100k
Cload_tp tp_out 0 10p
