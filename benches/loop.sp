kedgegain loop: boost-loop and active-cascode-loop gain by double injection
* Each loop is broken at its pair of core ports: a 0 V source from the driving side (n3, cgo) to
* the driven side (g3, cg) and a current source into the driven side, per side a and b. Two AC
* runs (Middlebrook/Tian): voltage injection gives Tv = -v(drive)/v(driven), current injection
* gives Ti = -i/(i + 2) with i through the probe sources; T = (Tv Ti - 1)/(Tv + Ti + 2). Both sides
* are driven together, in phase (common mode) and in antiphase (differential), at every code,
* with both inputs at 0.165, 0.32 and 0.475 V. Each T goes to loop_<loop>_<mode>_<level>_<code>.raw;
* the post script (kedgegain.post loop) prints each phase margin. The common-mode replica loop
* (vrepo/vrep, one loop) is probed the same way once per input level: loop_rep_<level>.raw.
* Cost: every AC run solves its own operating point (ngspice skips it only in a linear circuit),
* 198 a corner. The code is set by altering the gain-pin sources (static.spice's Vg2..Vg0, at VDD
* or 0) and the level by altering the input sources, so the circuit is parsed once, not once a
* code; KLU is the linear solver (this bench has no .noise). Every phase margin came out the same
* in every printed digit (design notes, section 7).
.include ../circuit/kedgegain_core.spice
.include fixture.spice
.include static.spice
XDUT VDD 0 INP INN TIN TSEL G2 G1 G0 PD IBIAS OUTP OUTN n3a g3a n3b g3b cgoa cga cgob cgb vrepo vrep kedgegain_core
Vinp inp_s 0 dc 0.32
Vinn inn_s 0 dc 0.32
* boost-loop probes (M1 drain with I2 and Cc -> gates of Mg and Mc)
Vla n3a g3a dc 0 ac 0
Ila 0 g3a dc 0 ac 0
Vlb n3b g3b dc 0 ac 0
Ilb 0 g3b dc 0 ac 0
* active-cascode probes (amplifier output -> cascode gates)
Vca cgoa cga dc 0 ac 0
Ica 0 cga dc 0 ac 0
Vcb cgob cgb dc 0 ac 0
Icb 0 cgb dc 0 ac 0
* common-mode replica probe (amplifier output -> I_cm gate line), a single loop
Vrp vrepo vrep dc 0 ac 0
Irp 0 vrep dc 0 ac 0
.options klu
.save v(n3a) v(n3b) v(g3a) v(g3b) v(cgoa) v(cgob) v(cga) v(cgb) v(vrepo) v(vrep)
.save i(vla) i(vlb) i(vca) i(vcb) i(vrp)
.control
foreach lvl 0.165 0.32 0.475
  alter vinp dc=$lvl
  alter vinn dc=$lvl
  foreach c 0 1 2 3 4 5 6 7
    let vdd_ = @vdd[dc]
    let c_ = $c
    let b2_ = vdd_*floor(c_/4)
    let b1_ = vdd_*(floor(c_/2)-2*floor(c_/4))
    let b0_ = vdd_*(c_-2*floor(c_/2))
    alter vg2 dc=$&b2_
    alter vg1 dc=$&b1_
    alter vg0 dc=$&b0_
    foreach lp boost acasc
      strcmp isb $lp boost
      if $isb = 0
        set va = vla
        set vb = vlb
        set ia = ila
        set ib = ilb
        set xa = n3a
        set xb = n3b
        set ya = g3a
        set yb = g3b
      else
        set va = vca
        set vb = vcb
        set ia = ica
        set ib = icb
        set xa = cgoa
        set xb = cgob
        set ya = cga
        set yb = cgb
      end
      foreach md dm cm
        strcmp isdm $md dm
        if $isdm = 0
          set sgn = -1
          set ph = 180
        else
          set sgn = 1
          set ph = 0
        end
        alter $va acmag=1
        alter $vb acmag=1
        alter $vb acphase=$ph
        alter $ia acmag=0
        alter $ib acmag=0
        ac dec 20 0.1 1g
        set p1 = $curplot
        let tv = -(v($xa)+$sgn*v($xb))/(v($ya)+$sgn*v($yb))
        alter $va acmag=0
        alter $vb acmag=0
        alter $ia acmag=1
        alter $ib acmag=1
        alter $ib acphase=$ph
        ac dec 20 0.1 1g
        let il = i($va)+$sgn*i($vb)
        let ti = -il/(il+2)
        let t = ({$p1}.tv*ti-1)/({$p1}.tv+ti+2)
        write loop_{$lp}_{$md}_{$lvl}_{$c}.raw t
        alter $ia acmag=0
        alter $ib acmag=0
        alter $vb acphase=0
        alter $ib acphase=0
      end
    end
    destroy all
  end
  alter vg2 dc=0
  alter vg1 dc=0
  alter vg0 dc=0
  alter vrp acmag=1
  ac dec 20 0.1 1g
  set p1 = $curplot
  let tv = -v(vrepo)/v(vrep)
  alter vrp acmag=0
  alter irp acmag=1
  ac dec 20 0.1 1g
  let il = i(vrp)
  let ti = -il/(il+1)
  let t = ({$p1}.tv*ti-1)/({$p1}.tv+ti+2)
  write loop_rep_{$lvl}.raw t
  alter irp acmag=0
  destroy all
end
.endc
.end
