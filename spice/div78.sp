* ---------------------------------------------------------------------------
* div78.sp  TSPC Johnson counter dividing by 7 or 8
* ---------------------------------------------------------------------------

* Four inverting TSPC flip-flops form a Johnson ring on the bits Q1..Q4.
* Flip-flops 1 and 3 hold their bit inverted (q1b, q3b), 2 and 4 hold it true.
* The next-state logic sits in the first stage of each flip-flop.
*
*   Q1 <= !Q4 & (!Q3 | MOD)   MOD = 0 skips state 1111, so the ring counts 7
*   Q2 <= Q1 & (Q3 | !Q4)     breaks the lock-up loop of the plain ring
*   Q3 <= Q2 & RSTB           reset flushes the ring to state 1100
*   Q4 <= Q3
*
* MOD is read only in state 1110, once per output cycle. Every one of the 16
* states joins the main cycle within five clocks at either modulus.

.subckt div78 VDD VSS CK MOD RSTB FB


* ---------------------------------------------------------------------------
* Flip-flop 1, modulus control
* ---------------------------------------------------------------------------
* In every first stage the clocked PMOS sits next to x. With it at the supply
* end, the data PMOS shares charge onto x while the clock is high and the
* next stage half-discharges.
Nx1pa  p1   q4b  VDD VDD pmos_lvt l=21n nfin=1    $ minimum, a single device branch
Nx1pq  m1   q3b  VDD VDD pmos_lvt l=21n nfin=2    $ three in series
Nx1pm  p1   MOD  m1  VDD pmos_lvt l=21n nfin=2    $ three in series
Nx1pc  x1   CK   p1  VDD pmos_lvt l=21n nfin=2    $ shared by two branches
Nx1na  x1   q4b  n1  VSS nmos_lvt l=21n nfin=2    $ two in series
Nx1nq  n1   q3b  VSS VSS nmos_lvt l=21n nfin=1    $ minimum, parallel pull-down
Nx1nm  n1   MOD  VSS VSS nmos_lvt l=21n nfin=1    $ matched to Nx1nq

Ny1p   y1   CK   VDD VDD pmos_lvt l=21n nfin=1    $ precharge
Ny1nx  y1   x1   s1  VSS nmos_lvt l=21n nfin=2    $ fast evaluate keeps the q glitch small
Ny1nc  s1   CK   VSS VSS nmos_lvt l=21n nfin=2    $ matched to Ny1nx

No1p   q1b  y1   VDD VDD pmos_lvt l=21n nfin=1    $ minimum, drives one flip-flop
No1nc  q1b  CK   t1  VSS nmos_lvt l=21n nfin=1    $ clock next to q avoids charge sharing
No1ny  t1   y1   VSS VSS nmos_lvt l=21n nfin=1    $ weak, limits the q glitch

Cw_p1   p1   VSS {cwire}
Cw_m1   m1   VSS {cwire}
Cw_n1   n1   VSS {cwire}
Cw_x1   x1   VSS {cwire}
Cw_y1   y1   VSS {cwire}
Cw_s1   s1   VSS {cwire}
Cw_t1   t1   VSS {cwire}
Cw_q1b  q1b  VSS {cwire}

* ---------------------------------------------------------------------------
* Flip-flop 2, lock-up correction
* ---------------------------------------------------------------------------
Nx2pq  m2   q1b  VDD VDD pmos_lvt l=21n nfin=2    $ three in series
Nx2pa  p2   q3b  m2  VDD pmos_lvt l=21n nfin=2    $ three in series
Nx2pb  p2   q4   m2  VDD pmos_lvt l=21n nfin=2    $ three in series
Nx2pc  x2   CK   p2  VDD pmos_lvt l=21n nfin=2    $ three in series
Nx2nq  x2   q1b  VSS VSS nmos_lvt l=21n nfin=1    $ minimum, a single device branch
Nx2na  x2   q3b  n2  VSS nmos_lvt l=21n nfin=1    $ minimum, off the critical path
Nx2nb  n2   q4   VSS VSS nmos_lvt l=21n nfin=1    $ matched to Nx2na

Ny2p   y2   CK   VDD VDD pmos_lvt l=21n nfin=1    $ precharge
Ny2nx  y2   x2   s2  VSS nmos_lvt l=21n nfin=2    $ fast evaluate keeps the q glitch small
Ny2nc  s2   CK   VSS VSS nmos_lvt l=21n nfin=2    $ matched to Ny2nx

No2p   q2   y2   VDD VDD pmos_lvt l=21n nfin=1    $ minimum, drives one flip-flop
No2nc  q2   CK   t2  VSS nmos_lvt l=21n nfin=1    $ clock next to q avoids charge sharing
No2ny  t2   y2   VSS VSS nmos_lvt l=21n nfin=1    $ weak, limits the q glitch

Cw_p2   p2   VSS {cwire}
Cw_m2   m2   VSS {cwire}
Cw_n2   n2   VSS {cwire}
Cw_x2   x2   VSS {cwire}
Cw_y2   y2   VSS {cwire}
Cw_s2   s2   VSS {cwire}
Cw_t2   t2   VSS {cwire}
Cw_q2   q2   VSS {cwire}

* ---------------------------------------------------------------------------
* Flip-flop 3, synchronous reset
* ---------------------------------------------------------------------------
Nx3pq  p3   q2   VDD VDD pmos_lvt l=21n nfin=1    $ minimum, parallel pull-up
Nx3pr  p3   RSTB VDD VDD pmos_lvt l=21n nfin=1    $ matched to Nx3pq
Nx3pc  x3   CK   p3  VDD pmos_lvt l=21n nfin=1    $ minimum, light clock load
Nx3nq  x3   q2   n3  VSS nmos_lvt l=21n nfin=2    $ two in series
Nx3nr  n3   RSTB VSS VSS nmos_lvt l=21n nfin=2    $ two in series

Ny3p   y3   CK   VDD VDD pmos_lvt l=21n nfin=1    $ precharge
Ny3nx  y3   x3   s3  VSS nmos_lvt l=21n nfin=2    $ fast evaluate keeps the q glitch small
Ny3nc  s3   CK   VSS VSS nmos_lvt l=21n nfin=2    $ matched to Ny3nx

No3p   q3b  y3   VDD VDD pmos_lvt l=21n nfin=2    $ drives three flip-flops
No3nc  q3b  CK   t3  VSS nmos_lvt l=21n nfin=1    $ clock next to q avoids charge sharing
No3ny  t3   y3   VSS VSS nmos_lvt l=21n nfin=1    $ weak, limits the q glitch

Cw_p3   p3   VSS {cwire}
Cw_n3   n3   VSS {cwire}
Cw_x3   x3   VSS {cwire}
Cw_y3   y3   VSS {cwire}
Cw_s3   s3   VSS {cwire}
Cw_t3   t3   VSS {cwire}
Cw_q3b  q3b  VSS {cwire}

* ---------------------------------------------------------------------------
* Flip-flop 4
* ---------------------------------------------------------------------------
Nx4pq  p4   q3b  VDD VDD pmos_lvt l=21n nfin=1    $ minimum, plain TSPC input
Nx4pc  x4   CK   p4  VDD pmos_lvt l=21n nfin=1    $ minimum, light clock load
Nx4nq  x4   q3b  VSS VSS nmos_lvt l=21n nfin=1    $ minimum, plain TSPC input

Ny4p   y4   CK   VDD VDD pmos_lvt l=21n nfin=1    $ precharge
Ny4nx  y4   x4   s4  VSS nmos_lvt l=21n nfin=2    $ fast evaluate keeps the q glitch small
Ny4nc  s4   CK   VSS VSS nmos_lvt l=21n nfin=2    $ matched to Ny4nx

No4p   q4   y4   VDD VDD pmos_lvt l=21n nfin=2    $ drives three gates and FB
No4nc  q4   CK   t4  VSS nmos_lvt l=21n nfin=1    $ clock next to q avoids charge sharing
No4ny  t4   y4   VSS VSS nmos_lvt l=21n nfin=1    $ weak, limits the q glitch

Cw_p4   p4   VSS {cwire}
Cw_x4   x4   VSS {cwire}
Cw_y4   y4   VSS {cwire}
Cw_s4   s4   VSS {cwire}
Cw_t4   t4   VSS {cwire}
Cw_q4   q4   VSS {cwire}

* ---------------------------------------------------------------------------
* Feedback inverter and output
* ---------------------------------------------------------------------------
* The FB inverter has a strong NMOS so that its threshold sits low. The short
* dip that q4 shows after each clock edge while it stays high then never
* reaches FB as a false rising edge.
Nq4bn  q4b  q4   VSS VSS nmos_lvt l=21n nfin=1    $ minimum, drives one flip-flop
Nq4bp  q4b  q4   VDD VDD pmos_lvt l=21n nfin=1    $ matched to Nq4bn
Nfbn   FB   q4   VSS VSS nmos_lvt l=21n nfin=2    $ low threshold, drives the PFD input
Nfbp   FB   q4   VDD VDD pmos_lvt l=21n nfin=1    $ weak, keeps the FB threshold low

Cw_q4b  q4b  VSS {cwire}

.ends div78
