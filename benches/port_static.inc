* test port pins held static, from the 1.8 V domain through 1 kOhm
Etp_en tp_en_drive 0 vdd 0 {tp_on}
Etp_sel0 tp_sel0_drive 0 vdd 0 {tp_channel-2*floor(tp_channel/2)}
Etp_sel1 tp_sel1_drive 0 vdd 0 {floor(tp_channel/2)-2*floor(tp_channel/4)}
Etp_sel2 tp_sel2_drive 0 vdd 0 {floor(tp_channel/4)-2*floor(tp_channel/8)}
Rtp_en tp_en_drive tp_en 1k
Rtp_sel0 tp_sel0_drive tp_sel0 1k
Rtp_sel1 tp_sel1_drive tp_sel1 1k
Rtp_sel2 tp_sel2_drive tp_sel2 1k
