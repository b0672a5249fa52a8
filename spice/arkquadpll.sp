* ------------------------------------------------------------------------------------------------------------
* arkquadpll.sp  Quadrature receive-clock PLL, analog top level
* ------------------------------------------------------------------------------------------------------------
* The cells come from their own files (spice/<cell>.sp); this file only connects them and carries the wire
* loads between blocks. Samplers sit on the lanes' supply VDDS, apart from the IP's VDD.

.subckt arkquadpll VDD VDDS VSS REF PD SETTLE B0 B1 B2 B3 MOD CCM HOLD0 HOLD1 GEAR RSTB DATAP DATAN CK0 CK90 CK180 CK270 FB

* bias and loop filter path
xbias   VDD VSS PD SETTLE IBV IBP IBD IBB VMID                             bias
xpfd    VDD VSS REF FB UP UPB DN DNB                                      pfd
xpump   VDD VSS UP UPB DN DNB GEAR HOLD0 HOLD1 ICTL IBP VMID VP VI       pump
xfilter VP VI VMID VSS                                                    filter

* oscillator and divide-by-2
xvco    VDD VSS VI VP VMID B0 B1 B2 B3 IBV CKP CKN ICTL                   vco
xdiv2   VDD VSS CKP CKN CCM IBD IP IN QP QN                               div2

* phase buffers
* buffb and bufdum put their INP gates on IP and QP, so bufdi and bufdq take
* their inputs swapped and each of IP, IN, QP and QN carries two INP and two
* INN gates. With three gates a side the pairs' Miller charge gives the
* spacings a fixed error.
xbuf0   VDD VSS IP IN IBB CK0                                             cml2cmos
xbuf180 VDD VSS IN IP IBB CK180                                           cml2cmos
xbuf90  VDD VSS QP QN IBB CK90                                            cml2cmos
xbuf270 VDD VSS QN QP IBB CK270                                           cml2cmos
xbuffb  VDD VSS IP IN IBB CKFB                                            cml2cmos
xbufdum VDD VSS QP QN IBB CKDUM                                           cml2cmos
xbufdi  VDD VSS IN IP IBB CKDI                                            cml2cmos
xbufdq  VDD VSS QN QP IBB CKDQ                                            cml2cmos

* feedback divider
xdiv78  VDD VSS CKFB MOD RSTB FB                                          div78

* lane samplers, four on each phase
xs0a    VDDS VSS CK0 DATAP DATAN S0AP S0AN                                      sampler
xs0b    VDDS VSS CK0 DATAP DATAN S0BP S0BN                                      sampler
xs0c    VDDS VSS CK0 DATAP DATAN S0CP S0CN                                      sampler
xs0d    VDDS VSS CK0 DATAP DATAN S0DP S0DN                                      sampler
xs90a   VDDS VSS CK90 DATAP DATAN S90AP S90AN                                   sampler
xs90b   VDDS VSS CK90 DATAP DATAN S90BP S90BN                                   sampler
xs90c   VDDS VSS CK90 DATAP DATAN S90CP S90CN                                   sampler
xs90d   VDDS VSS CK90 DATAP DATAN S90DP S90DN                                   sampler
xs180a  VDDS VSS CK180 DATAP DATAN S180AP S180AN                                sampler
xs180b  VDDS VSS CK180 DATAP DATAN S180BP S180BN                                sampler
xs180c  VDDS VSS CK180 DATAP DATAN S180CP S180CN                                sampler
xs180d  VDDS VSS CK180 DATAP DATAN S180DP S180DN                                sampler
xs270a  VDDS VSS CK270 DATAP DATAN S270AP S270AN                                sampler
xs270b  VDDS VSS CK270 DATAP DATAN S270BP S270BN                                sampler
xs270c  VDDS VSS CK270 DATAP DATAN S270CP S270CN                                sampler
xs270d  VDDS VSS CK270 DATAP DATAN S270DP S270DN                                sampler

* wire loads between blocks
Cw_ibv   IBV   VSS {cwire}
Cw_ibp   IBP   VSS {cwire}
Cw_ibd   IBD   VSS {cwire}
Cw_ibb   IBB   VSS {6*cwire}
Cw_vmid  VMID  VSS {3*cwire}
Cw_up    UP    VSS {cwire}
Cw_upb   UPB   VSS {cwire}
Cw_dn    DN    VSS {cwire}
Cw_dnb   DNB   VSS {cwire}
Cw_vp    VP    VSS {cwire}
Cw_vi    VI    VSS {cwire}
Cw_ictl  ICTL  VSS {cwire}
Cw_ckp   CKP   VSS {cwire}
Cw_ckn   CKN   VSS {cwire}
Cw_ip    IP    VSS {4*cwire}
Cw_in    IN    VSS {4*cwire}
Cw_qp    QP    VSS {4*cwire}
Cw_qn    QN    VSS {4*cwire}
Cw_ckfb  CKFB  VSS {cwire}
Cw_fb    FB    VSS {cwire}
Cw_ref   REF   VSS {cwire}

* Each phase clock runs to four lanes, so its wire is taken as ten local nets long.
Cw_ck0   CK0   VSS {10*cwire}
Cw_ck90  CK90  VSS {10*cwire}
Cw_ck180 CK180 VSS {10*cwire}
Cw_ck270 CK270 VSS {10*cwire}

* The dummy buffers get the divide-by-7/8 clock input's load (about 1.1 fF at tt), so each sees what buffb sees.
Cw_ckdum CKDUM VSS {cwire+1.1f}
Cw_ckdi  CKDI  VSS {cwire+1.1f}
Cw_ckdq  CKDQ  VSS {cwire+1.1f}

* control levels and lane data
Cw_pd     PD     VSS {cwire}
Cw_settle SETTLE VSS {cwire}
Cw_b0     B0     VSS {cwire}
Cw_b1     B1     VSS {cwire}
Cw_b2     B2     VSS {cwire}
Cw_b3     B3     VSS {cwire}
Cw_mod    MOD    VSS {cwire}
Cw_ccm    CCM    VSS {cwire}
Cw_hold0  HOLD0  VSS {cwire}
Cw_hold1  HOLD1  VSS {cwire}
Cw_gear   GEAR   VSS {cwire}
Cw_rstb   RSTB   VSS {cwire}
Cw_datap  DATAP  VSS {cwire}
Cw_datan  DATAN  VSS {cwire}

* sampler outputs
Cw_s0ap    S0AP    VSS {cwire}
Cw_s0an    S0AN    VSS {cwire}
Cw_s0bp    S0BP    VSS {cwire}
Cw_s0bn    S0BN    VSS {cwire}
Cw_s0cp    S0CP    VSS {cwire}
Cw_s0cn    S0CN    VSS {cwire}
Cw_s0dp    S0DP    VSS {cwire}
Cw_s0dn    S0DN    VSS {cwire}
Cw_s90ap   S90AP   VSS {cwire}
Cw_s90an   S90AN   VSS {cwire}
Cw_s90bp   S90BP   VSS {cwire}
Cw_s90bn   S90BN   VSS {cwire}
Cw_s90cp   S90CP   VSS {cwire}
Cw_s90cn   S90CN   VSS {cwire}
Cw_s90dp   S90DP   VSS {cwire}
Cw_s90dn   S90DN   VSS {cwire}
Cw_s180ap  S180AP  VSS {cwire}
Cw_s180an  S180AN  VSS {cwire}
Cw_s180bp  S180BP  VSS {cwire}
Cw_s180bn  S180BN  VSS {cwire}
Cw_s180cp  S180CP  VSS {cwire}
Cw_s180cn  S180CN  VSS {cwire}
Cw_s180dp  S180DP  VSS {cwire}
Cw_s180dn  S180DN  VSS {cwire}
Cw_s270ap  S270AP  VSS {cwire}
Cw_s270an  S270AN  VSS {cwire}
Cw_s270bp  S270BP  VSS {cwire}
Cw_s270bn  S270BN  VSS {cwire}
Cw_s270cp  S270CP  VSS {cwire}
Cw_s270cn  S270CN  VSS {cwire}
Cw_s270dp  S270DP  VSS {cwire}
Cw_s270dn  S270DN  VSS {cwire}
.ends arkquadpll
