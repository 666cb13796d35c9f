* feltap_amp loop gain alone as a follower into 1 pF, loop broken at INM
xdut inp inm out la lb bp pd pdb vdd 0 feltap_amp
cload out 0 {cload}

vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* tap voltage through the tree's source resistance, set per run
vinp inp_drive 0 0.1
rsource inp_drive inp 10k

* DC closed through the choke, AC driven at INM
lbreak out inm 1g
cbreak inm inject 1
vinject inject 0 dc 0 ac 1

* BP from a diode of the bias block's size
ibp bp 0 {ibias}
xbp_diode bp bp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u

* trim word 16 from bench sinks of the trim unit, 16 units on LA and 15 on LB
* The BN diode has the 134 unit fingers of the bias block's reference, so a unit sinks about 74 nA.
ibn vdd bn {ibias}
xbn_diode bn bn 0 0 sg13_lv_nmos w=53.6u l=14u ng=134 as=15.544p ad=15.544p ps=107.78u pd=107.78u
xsink_a la bn 0 0 sg13_lv_nmos w=6.4u l=14u ng=16 as=1.856p ad=1.856p ps=22.08u pd=22.08u
xsink_b lb bn 0 0 sg13_lv_nmos w=6u l=14u ng=15 as=1.74p ad=1.74p ps=20.7u pd=20.7u

.control
set wr_singlescale
set wr_vecnames

foreach code 0 32 63
  if $code eq 0
    alter vinp dc = 0.1
  end
  if $code eq 32
    alter vinp dc = 0.25
  end
  if $code eq 63
    alter vinp dc = 0.3953
  end

  op
  let out_c{$code}_v = v(out)
  let tail_c{$code}_v = v(xdut.tail)
  print out_c{$code}_v tail_c{$code}_v

  ac dec 20 1k 1g
  let gain_db = db(-v(out) / v(inm))
  let phase_deg = 180 / pi * cph(-v(out) / v(inm))
  wrdata loop_c{$code}.txt gain_db phase_deg
end
.endc
.end
