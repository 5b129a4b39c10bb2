* ============================================================================
* sample_ideal.spice  ideal top-plate sampling switches
* ============================================================================

.subckt sar_sample vdd vss vinp vinn topp topn sample load=9f
ssamplep topp vinp sample vss track
ssamplen topn vinn sample vss track
ctopp    topp     vss      {load}
ctopn    topn     vss      {load}
.model track sw vt={vdd / 2} vh=0 ron=1 roff=1e12
.ends sar_sample
