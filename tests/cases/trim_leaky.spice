* ============================================================================
* trim_leaky.spice  tied trim bank whose free plates leak to vcm
* ============================================================================
* Each cell leaks to vcm through its own resistance, so every off free
* plate relaxes with the same time constant and the bridge error drifts
* towards that of code 127 as one exponential.

.subckt sar_trim vdd vss vcm yp yn reset_lower trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ cell=12.5f leak=400meg

* p side
ctp6     yp       free_p6  {64 * cell}
ctp5     yp       free_p5  {32 * cell}
ctp4     yp       free_p4  {16 * cell}
ctp3     yp       free_p3  {8 * cell}
ctp2     yp       free_p2  {4 * cell}
ctp1     yp       free_p1  {2 * cell}
ctp0     yp       free_p0  {cell}
stp6a    free_p6  vcm      trim6       vss tie
stp6b    free_p6  vcm      reset_lower vss tie
stp5a    free_p5  vcm      trim5       vss tie
stp5b    free_p5  vcm      reset_lower vss tie
stp4a    free_p4  vcm      trim4       vss tie
stp4b    free_p4  vcm      reset_lower vss tie
stp3a    free_p3  vcm      trim3       vss tie
stp3b    free_p3  vcm      reset_lower vss tie
stp2a    free_p2  vcm      trim2       vss tie
stp2b    free_p2  vcm      reset_lower vss tie
stp1a    free_p1  vcm      trim1       vss tie
stp1b    free_p1  vcm      reset_lower vss tie
stp0a    free_p0  vcm      trim0       vss tie
stp0b    free_p0  vcm      reset_lower vss tie
rtp6     free_p6  vcm      {leak / 64}
rtp5     free_p5  vcm      {leak / 32}
rtp4     free_p4  vcm      {leak / 16}
rtp3     free_p3  vcm      {leak / 8}
rtp2     free_p2  vcm      {leak / 4}
rtp1     free_p1  vcm      {leak / 2}
rtp0     free_p0  vcm      {leak}

* n side
ctn6     yn       free_n6  {64 * cell}
ctn5     yn       free_n5  {32 * cell}
ctn4     yn       free_n4  {16 * cell}
ctn3     yn       free_n3  {8 * cell}
ctn2     yn       free_n2  {4 * cell}
ctn1     yn       free_n1  {2 * cell}
ctn0     yn       free_n0  {cell}
stn6a    free_n6  vcm      trim6       vss tie
stn6b    free_n6  vcm      reset_lower vss tie
stn5a    free_n5  vcm      trim5       vss tie
stn5b    free_n5  vcm      reset_lower vss tie
stn4a    free_n4  vcm      trim4       vss tie
stn4b    free_n4  vcm      reset_lower vss tie
stn3a    free_n3  vcm      trim3       vss tie
stn3b    free_n3  vcm      reset_lower vss tie
stn2a    free_n2  vcm      trim2       vss tie
stn2b    free_n2  vcm      reset_lower vss tie
stn1a    free_n1  vcm      trim1       vss tie
stn1b    free_n1  vcm      reset_lower vss tie
stn0a    free_n0  vcm      trim0       vss tie
stn0b    free_n0  vcm      reset_lower vss tie
rtn6     free_n6  vcm      {leak / 64}
rtn5     free_n5  vcm      {leak / 32}
rtn4     free_n4  vcm      {leak / 16}
rtn3     free_n3  vcm      {leak / 8}
rtn2     free_n2  vcm      {leak / 4}
rtn1     free_n1  vcm      {leak / 2}
rtn0     free_n0  vcm      {leak}

.model tie sw vt={vdd / 2} vh=0 ron=1 roff=1e12
.ends sar_trim
