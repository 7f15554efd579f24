* Three-stage OTA with a differential feedback stage on SKY130
* The feedback pair drives out through current mirrors (ratio 10), so that out
* at vdd/2 never sets the drain voltage of Mf2.
.subckt ota vdd vss inp inn out ibias

* bias
xmb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
xmb2 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2
xmb3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2

* stage 1
xm5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6
xm2 n1 inp tail vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=3
xm4 n1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 nf=3

* stage 2, with the sink ms beside the diode m7
xm6 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6
xm7 n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 nf=1
xms n2 ibias vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12

* stage 3
xm8 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.35 nf=5
xm9 n3 n3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 nf=1
xm10 n3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=65 l=2 nf=13

* feedback stage
* The pair is two short fingers, because its gates load n2 and n3 inside the
* local Miller loop.
xmf5 ftail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=8
xmf1 fa n2 ftail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2
xmf2 fb n3 ftail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2
xmf3 fa fa vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 nf=1
xmf4 fb fb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 nf=1

* output mirrors
* Mo3 and Mo4 are short, so that the pole at fc stays far above the local
* loop's crossing at 50 pF.
xmo1 fc fb vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.35 nf=3
xmo2 out fa vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.35 nf=10
xmo3 fc fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.6 nf=3
xmo4 out fc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.6 nf=10

* compensation
xcc n1 out ota_cc
.ends ota
