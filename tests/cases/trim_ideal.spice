* ============================================================================
* trim_ideal.spice  binary trim bank of ideal capacitors
* ============================================================================
* An on cell is grounded rather than tied to vcm, which is the same AC
* ground for the node sums. Off cells float.

.subckt sar_trim vdd vss vcm yp yn reset_lower trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ cell=7f

* p side
ctp6     yp       free_p6  {64 * cell}
ctp5     yp       free_p5  {32 * cell}
ctp4     yp       free_p4  {16 * cell}
ctp3     yp       free_p3  {8 * cell}
ctp2     yp       free_p2  {4 * cell}
ctp1     yp       free_p1  {2 * cell}
ctp0     yp       free_p0  {cell}
stp6     free_p6  vss      trim6 vss on
stp5     free_p5  vss      trim5 vss on
stp4     free_p4  vss      trim4 vss on
stp3     free_p3  vss      trim3 vss on
stp2     free_p2  vss      trim2 vss on
stp1     free_p1  vss      trim1 vss on
stp0     free_p0  vss      trim0 vss on

* n side
ctn6     yn       free_n6  {64 * cell}
ctn5     yn       free_n5  {32 * cell}
ctn4     yn       free_n4  {16 * cell}
ctn3     yn       free_n3  {8 * cell}
ctn2     yn       free_n2  {4 * cell}
ctn1     yn       free_n1  {2 * cell}
ctn0     yn       free_n0  {cell}
stn6     free_n6  vss      trim6 vss on
stn5     free_n5  vss      trim5 vss on
stn4     free_n4  vss      trim4 vss on
stn3     free_n3  vss      trim3 vss on
stn2     free_n2  vss      trim2 vss on
stn1     free_n1  vss      trim1 vss on
stn0     free_n0  vss      trim0 vss on

.model on sw vt={vdd / 2} vh=0 ron=1 roff=1e12
.ends sar_trim
