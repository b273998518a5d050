* ============================================================================
* keel_timing.spice   Self-timed access pulses from clk
* ============================================================================

.subckt keel_timing clk rd wr ready pre_n col_en sae wen vdd vss

* ----------------------------------------------------------------------------
* Delay chain
* ----------------------------------------------------------------------------

* Each stage is an inverter of 0.42 um devices whose channel length sets the
* delay (about 0.25 ns a stage at 0.5 um and ss). Long channels hold the
* write pulse at sf_n40C_1v62 within 5 % of ss_105C_1v62. Short-channel
* stages run 14 to 24 % faster at sf.

* release and open
* The chain starts at aclk, the access registers' own clock leaf, and the
* registers settle about 0.25 ns after it at ss, -40 C, 1.62 V. release
* comes two short stages after aclk, and open two 0.4 um stages later, about
* 0.45 ns after rd and wr have settled there, because the read and write
* gating below acts at open.
xd1_pu  d1          clk         vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1_pd  d1          clk         vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2_pu  release     d1          vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2_pd  release     d1          vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3_pu  d3          release     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3_pd  d3          release     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4_pu  open        d3          vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4_pd  open        d3          vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read pulse
xd5_pu  d5          open        vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5_pd  d5          open        vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd6_pu  d6          d5          vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd6_pd  d6          d5          vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd7_pu  read_end_n  d6          vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd7_pd  read_end_n  d6          vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd8_pu  read_end    read_end_n  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd8_pd  read_end    read_end_n  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write pulse
xd9_pu  write_end_n read_end    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd9_pd  write_end_n read_end    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense end and restore
xd10_pu d10         write_end_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd10_pd d10         write_end_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd11_pu sense_end_n d10         vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd11_pd sense_end_n d10         vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd12_pu d12         sense_end_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd12_pd d12         sense_end_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd13_pu restore_n   d12         vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd13_pd restore_n   d12         vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Access gating
* ----------------------------------------------------------------------------

* minimum size, settled long before the taps
xread_n_pa  read_n      rd      vdd         vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xread_n_pb  read_n      ready   vdd         vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xread_n_na  read_n      rd      read_n_mid  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xread_n_nb  read_n_mid  ready   vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xread_pu    read        read_n  vdd         vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xread_pd    read        read_n  vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrite_n_pa write_n     wr      vdd         vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrite_n_pb write_n     ready   vdd         vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrite_n_na write_n     wr      write_n_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrite_n_nb write_n_mid ready   vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrite_pu   write       write_n vdd         vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrite_pd   write       write_n vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_pa  access      read_n  vdd         vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_pb  access      write_n vdd         vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_na  access      read_n  access_mid  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaccess_nb  access_mid  write_n vss         vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------

* pre_n = !ready | (access & release & restore_n)
xrelease_n_pa release_n      release   vdd            vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrelease_n_pb release_n      access    vdd            vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrelease_n_pc release_n      restore_n vdd            vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrelease_n_na release_n      release   release_n_mid1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
xrelease_n_nb release_n_mid1 access    release_n_mid2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
xrelease_n_nc release_n_mid2 restore_n vss            vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
xpre_int_pa   pre_int        release_n vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpre_int_pb   pre_int        ready     vdd            vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpre_int_na   pre_int        release_n pre_int_mid    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xpre_int_nb   pre_int_mid    ready     vss            vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* taper into the driver
xpre_b_pu     pre_b          pre_int   vdd            vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xpre_b_pd     pre_b          pre_int   vss            vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* 60 precharge gates and wire, about 90 fF
xpre_n_pu     pre_n          pre_b     vdd            vdd sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
xpre_n_pd     pre_n          pre_b     vss            vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Wordline and column window
* ----------------------------------------------------------------------------

* open_n = !(open & (read & read_end_n | write & write_end_n))
* near minimum so that the chain taps see little load
xopen_n_pa   open_n       open        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xopen_n_pb   open_n_top   read        vdd          vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
xopen_n_pc   open_n_top   read_end_n  vdd          vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
xopen_n_pd   open_n       write       open_n_top   vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
xopen_n_pe   open_n       write_end_n open_n_top   vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
xopen_n_na   open_n       open        open_n_mid   vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xopen_n_nb   open_n_mid   read_end_n  open_n_read  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xopen_n_nc   open_n_read  read        vss          vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xopen_n_nd   open_n_mid   write_end_n open_n_write vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
xopen_n_ne   open_n_write write       vss          vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58

* taper, about four per stage
xwindow_pu   window       open_n      vdd          vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xwindow_pd   window       open_n      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xwindow_n_pu window_n     window      vdd          vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
xwindow_n_pd window_n     window      vss          vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78

* four column NAND inputs and wire, about 15 fF; the column NANDs time both
* the mux legs and the local wordlines
xcol_en_pu   col_en       window_n    vdd          vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xcol_en_pd   col_en       window_n    vss          vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ----------------------------------------------------------------------------
* Sense and write enables
* ----------------------------------------------------------------------------

* Sense enable starts one fast inverter after read_end_n rather than at the
* long-channel read_end, which gives the drawn slice's slower regeneration a
* longer pulse and leaves the write taps untouched.
xsae_tap_pu sae_tap      read_end_n  vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsae_tap_pd sae_tap      read_end_n  vss        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense enable on reads only, 10 fF of sense amplifiers and wire
xsae_n_pa sae_n      sae_tap     vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsae_n_pb sae_n      read        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsae_n_pc sae_n      sense_end_n vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsae_n_na sae_n      sae_tap     sae_n_mid1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsae_n_nb sae_n_mid1 read        sae_n_mid2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsae_n_nc sae_n_mid2 sense_end_n vss        vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsae_pu   sae        sae_n       vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xsae_pd   sae        sae_n       vss        vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* write enable, 8 fF of write drivers and wire
* pre_n is an input too, so the write driver never pulls a data line against
* the slice's precharge.
xwen_n_pa wen_n      open        vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwen_n_pb wen_n      write       vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwen_n_pc wen_n      restore_n   vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwen_n_pd wen_n      pre_n       vdd        vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwen_n_na wen_n      open        wen_n_mid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwen_n_nb wen_n_mid1 write       wen_n_mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwen_n_nc wen_n_mid2 restore_n   wen_n_mid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwen_n_nd wen_n_mid3 pre_n       vss        vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwen_pu   wen        wen_n       vdd        vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xwen_pd   wen        wen_n       vss        vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* estimated wire loads, explicit C
cpre_n  pre_n  vss 12f
csae    sae    vss 6f
cwen    wen    vss 6f

.ends keel_timing
