* ----------------------------------------------------------------------------
* dac.spice   6-bit binary-weighted current DAC, two outputs
* ----------------------------------------------------------------------------

.subckt dac b0 b1 b2 b3 b4 b5 iu seta setb vdd vss

* ----------------------------------------------------------------------------
* Reference diode, 64 units
* ----------------------------------------------------------------------------
* The unit is a thick-oxide nfet because every thin-oxide nfet long enough to
* match leaks more than the 0.625 nA unit current at VGS = 0 at ff_hot, so
* its gate would have to sit below vss. Bits are switched in the source by
* thick-oxide nfets, which leak femtoamperes when off. The diode and the base
* devices carry always-on copies of the switches, so the switch drop cancels
* instead of giving a gain error.
xdiode    iu    iu   sdiode vss sg13_hv_nmos w=268.8u l=10u   ng=192  ; 64 units of 3 fingers take iu, Iu = iu/64
xswdiode  sdiode vdd vss    vss sg13_hv_nmos w=134.4u l=0.45u ng=192  ; copy of 64 unit switches, always on

* ----------------------------------------------------------------------------
* Output a
* ----------------------------------------------------------------------------
* Every unit of output a has four fingers where its twin on output b and the
* diode have three, all 1.4 um wide, so DDTA A runs at exactly 4/3 of the
* Iset of DDTA B. Wider fingers on output a gave 2.4% more than 4/3 through
* the narrow-width effect. TA A's current noise reaches bp through the
* band-pass peak, and the extra current buys more noise there than anywhere
* else.
xabase    seta iu   sabase vss sg13_hv_nmos w=358.4u l=10u   ng=256   ; base 64 units, always on
xaswbase  sabase vdd vss    vss sg13_hv_nmos w=179.2u l=0.45u ng=256  ; copy of 64 unit switches
xa0       seta iu   sa0   vss sg13_hv_nmos w=5.6u l=10u   ng=4        ; unit of 4 fingers of 1.4u by 10u
xasw0     sa0   b0   vss    vss sg13_hv_nmos w=2.8u l=0.45u ng=4      ; unit switch
xa1       seta iu   sa1   vss sg13_hv_nmos w=11.2u l=10u   ng=8       ; 2 units
xasw1     sa1   b1   vss    vss sg13_hv_nmos w=5.6u l=0.45u ng=8      ; 2 unit switches
xa2       seta iu   sa2   vss sg13_hv_nmos w=22.4u l=10u   ng=16      ; 4 units
xasw2     sa2   b2   vss    vss sg13_hv_nmos w=11.2u l=0.45u ng=16    ; 4 unit switches
xa3       seta iu   sa3   vss sg13_hv_nmos w=44.8u l=10u   ng=32      ; 8 units
xasw3     sa3   b3   vss    vss sg13_hv_nmos w=22.4u l=0.45u ng=32    ; 8 unit switches
xa4       seta iu   sa4   vss sg13_hv_nmos w=89.6u l=10u   ng=64      ; 16 units
xasw4     sa4   b4   vss    vss sg13_hv_nmos w=44.8u l=0.45u ng=64    ; 16 unit switches
xa5       seta iu   sa5   vss sg13_hv_nmos w=179.2u l=10u   ng=128    ; 32 units
xasw5     sa5   b5   vss    vss sg13_hv_nmos w=89.6u l=0.45u ng=128   ; 32 unit switches

* ----------------------------------------------------------------------------
* Output b
* ----------------------------------------------------------------------------
xbbase    setb iu   sbbase vss sg13_hv_nmos w=268.8u l=10u   ng=192   ; base 64 units, always on
xbswbase  sbbase vdd vss    vss sg13_hv_nmos w=134.4u l=0.45u ng=192  ; copy of 64 unit switches
xb0       setb iu   sb0   vss sg13_hv_nmos w=4.2u l=10u   ng=3        ; unit of 3 fingers of 1.4u by 10u
xbsw0     sb0   b0   vss    vss sg13_hv_nmos w=2.1u l=0.45u ng=3      ; unit switch
xb1       setb iu   sb1   vss sg13_hv_nmos w=8.4u l=10u   ng=6        ; 2 units
xbsw1     sb1   b1   vss    vss sg13_hv_nmos w=4.2u l=0.45u ng=6      ; 2 unit switches
xb2       setb iu   sb2   vss sg13_hv_nmos w=16.8u l=10u   ng=12      ; 4 units
xbsw2     sb2   b2   vss    vss sg13_hv_nmos w=8.4u l=0.45u ng=12     ; 4 unit switches
xb3       setb iu   sb3   vss sg13_hv_nmos w=33.6u l=10u   ng=24      ; 8 units
xbsw3     sb3   b3   vss    vss sg13_hv_nmos w=16.8u l=0.45u ng=24    ; 8 unit switches
xb4       setb iu   sb4   vss sg13_hv_nmos w=67.2u l=10u   ng=48      ; 16 units
xbsw4     sb4   b4   vss    vss sg13_hv_nmos w=33.6u l=0.45u ng=48    ; 16 unit switches
xb5       setb iu   sb5   vss sg13_hv_nmos w=134.4u l=10u   ng=96     ; 32 units
xbsw5     sb5   b5   vss    vss sg13_hv_nmos w=67.2u l=0.45u ng=96    ; 32 unit switches

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* The gate line runs along both arrays, the outputs leave the block, and each
* bit line crosses to both switch rows.
cwiu      iu    vss  20f
cwseta    seta  vss  10f
cwsetb    setb  vss  10f
cwb0      b0    vss  3f
cwb1      b1    vss  3f
cwb2      b2    vss  3f
cwb3      b3    vss  4f
cwb4      b4    vss  5f
cwb5      b5    vss  6f

.ends dac
