tx_mux4 pattern testbench
.include header.spice
.param wire=1
.include ../../circuits/tx_clock_buffer.sp
.include ../../circuits/tx_mux4.sp

* supplies, one per block so that each current can be read
Vclock vdd_clock 0 {vdd}
Vmux vdd_mux 0 {vdd}
Vload vdd_load 0 {vdd}

* bench clocks, ck0 rising at n*500 ps
Vck0 ck0_src 0 PULSE(0 {vdd} 490p 20p 20p 230p 500p)
Vck90 ck90_src 0 PULSE(0 {vdd} 115p 20p 20p 230p 500p)
Vck180 ck180_src 0 PULSE(0 {vdd} 240p 20p 20p 230p 500p)
Vck270 ck270_src 0 PULSE({vdd} 0 115p 20p 20p 230p 500p)
Vck4 ck4_src 0 PULSE(0 {vdd} 52.5p 20p 20p 105p 250p)
Vck4b ck4b_src 0 PULSE({vdd} 0 52.5p 20p 20p 105p 250p)
Rs_ck0 ck0_src ck0 100
Rs_ck90 ck90_src ck90 100
Rs_ck180 ck180_src ck180 100
Rs_ck270 ck270_src ck270 100
Rs_ck4 ck4_src ck4 100
Rs_ck4b ck4b_src ck4b 100

* data, one word of four symbols each 500 ps
Vmsb0 msb0_src 0 PWL(0 {1*vdd} 540p {1*vdd} 560p {0*vdd} 1540p {0*vdd} 1560p {1*vdd} 2540p {1*vdd} 2560p {0*vdd})
Rs_msb0 msb0_src msb0 100
Vmsb1 msb1_src 0 PWL(0 {0*vdd} 1040p {0*vdd} 1060p {1*vdd} 2040p {1*vdd} 2060p {0*vdd} 2540p {0*vdd} 2560p {1*vdd} 3040p {1*vdd} 3060p {0*vdd})
Rs_msb1 msb1_src msb1 100
Vmsb2 msb2_src 0 PWL(0 {1*vdd} 540p {1*vdd} 560p {0*vdd} 1040p {0*vdd} 1060p {1*vdd} 1540p {1*vdd} 1560p {0*vdd} 2040p {0*vdd} 2060p {1*vdd} 3040p {1*vdd} 3060p {0*vdd})
Rs_msb2 msb2_src msb2 100
Vmsb3 msb3_src 0 PWL(0 {0*vdd} 1540p {0*vdd} 1560p {1*vdd} 2540p {1*vdd} 2560p {0*vdd})
Rs_msb3 msb3_src msb3 100
Vlsb0 lsb0_src 0 PWL(0 {0*vdd} 1040p {0*vdd} 1060p {1*vdd} 2040p {1*vdd} 2060p {0*vdd} 2540p {0*vdd} 2560p {1*vdd} 3040p {1*vdd} 3060p {0*vdd})
Rs_lsb0 lsb0_src lsb0 100
Vlsb1 lsb1_src 0 PWL(0 {1*vdd} 1540p {1*vdd} 1560p {0*vdd} 2540p {0*vdd} 2560p {1*vdd} 3040p {1*vdd} 3060p {0*vdd})
Rs_lsb1 lsb1_src lsb1 100
Vlsb2 lsb2_src 0 PWL(0 {1*vdd} 540p {1*vdd} 560p {0*vdd} 1040p {0*vdd} 1060p {1*vdd} 2040p {1*vdd} 2060p {0*vdd})
Rs_lsb2 lsb2_src lsb2 100
Vlsb3 lsb3_src 0 PWL(0 {0*vdd} 540p {0*vdd} 560p {1*vdd} 1040p {1*vdd} 1060p {0*vdd} 2040p {0*vdd} 2060p {1*vdd} 2540p {1*vdd} 2560p {0*vdd})
Rs_lsb3 lsb3_src lsb3 100

* TX bias unit, two diode-connected stacks fed 100 uA
Iref vdd_load nbias 100u
Nbias_a1 nbias nbias bias_a 0 nmos_lvt nfin=4 l=20n
Nbias_a2 bias_a nbias 0 0 nmos_lvt nfin=4 l=20n
Nbias_b1 nbias nbias bias_b 0 nmos_lvt nfin=4 l=20n
Nbias_b2 bias_b nbias 0 0 nmos_lvt nfin=4 l=20n

* blocks
Xclock vdd_clock 0 ck0 ck90 ck180 ck270 ck4 ck4b q0 q1 q2 q3 c4p c4n tx_clock_buffer
Xmux vdd_mux 0 msb0 msb1 msb2 msb3 lsb0 lsb1 lsb2 lsb3 q0 q1 q2 q3 nbias t1p t1n t2p t2n t3p t3n tx_mux4

* second mux on the q lines, same input gates
Nmux2_pulse0a_n mux2_a0 q0 0 0 nmos_lvt nfin=16 l=20n
Nmux2_pulse0a_p mux2_a0 q0 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Nmux2_pulse0b_n mux2_b0 q0 0 0 nmos_lvt nfin=16 l=20n
Nmux2_pulse0b_p mux2_b0 q0 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux2_a0 mux2_a0 0 {1f*cfactor}
Cmux2_b0 mux2_b0 0 {1f*cfactor}
Nmux2_pulse1a_n mux2_a1 q1 0 0 nmos_lvt nfin=16 l=20n
Nmux2_pulse1a_p mux2_a1 q1 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Nmux2_pulse1b_n mux2_b1 q1 0 0 nmos_lvt nfin=16 l=20n
Nmux2_pulse1b_p mux2_b1 q1 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux2_a1 mux2_a1 0 {1f*cfactor}
Cmux2_b1 mux2_b1 0 {1f*cfactor}
Nmux2_pulse2a_n mux2_a2 q2 0 0 nmos_lvt nfin=16 l=20n
Nmux2_pulse2a_p mux2_a2 q2 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Nmux2_pulse2b_n mux2_b2 q2 0 0 nmos_lvt nfin=16 l=20n
Nmux2_pulse2b_p mux2_b2 q2 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux2_a2 mux2_a2 0 {1f*cfactor}
Cmux2_b2 mux2_b2 0 {1f*cfactor}
Nmux2_pulse3a_n mux2_a3 q3 0 0 nmos_lvt nfin=16 l=20n
Nmux2_pulse3a_p mux2_a3 q3 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Nmux2_pulse3b_n mux2_b3 q3 0 0 nmos_lvt nfin=16 l=20n
Nmux2_pulse3b_p mux2_b3 q3 vdd_load vdd_load pmos_lvt nfin=6 l=20n
Cmux2_a3 mux2_a3 0 {1f*cfactor}
Cmux2_b3 mux2_b3 0 {1f*cfactor}

* two current switches on c4p and c4n, two pairs of 8 fins each
Ncm_a1_c4p vdd_load c4p cm_tail_a1 0 nmos_lvt nfin=8 l=20n
Ncm_a2_c4p vdd_load c4p cm_tail_a2 0 nmos_lvt nfin=8 l=20n
Ncm_b1_c4p vdd_load c4p cm_tail_b1 0 nmos_lvt nfin=8 l=20n
Ncm_b2_c4p vdd_load c4p cm_tail_b2 0 nmos_lvt nfin=8 l=20n
Ncm_a1_c4n vdd_load c4n cm_tail_a1 0 nmos_lvt nfin=8 l=20n
Ncm_a2_c4n vdd_load c4n cm_tail_a2 0 nmos_lvt nfin=8 l=20n
Ncm_b1_c4n vdd_load c4n cm_tail_b1 0 nmos_lvt nfin=8 l=20n
Ncm_b2_c4n vdd_load c4n cm_tail_b2 0 nmos_lvt nfin=8 l=20n
Ncm_a1_tail cm_tail_a1 nbias 0 0 nmos_lvt nfin=30 l=20n
Ncm_a2_tail cm_tail_a2 nbias 0 0 nmos_lvt nfin=30 l=20n
Ncm_b1_tail cm_tail_b1 nbias 0 0 nmos_lvt nfin=30 l=20n
Ncm_b2_tail cm_tail_b2 nbias 0 0 nmos_lvt nfin=30 l=20n

* driver predriver inputs
Cpre_t1p t1p 0 {1.5f*cfactor}
Cpre_t1n t1n 0 {1.5f*cfactor}
Cpre_t2p t2p 0 {1.5f*cfactor}
Cpre_t2n t2n 0 {1.5f*cfactor}
Cpre_t3p t3p 0 {1.5f*cfactor}
Cpre_t3n t3n 0 {1.5f*cfactor}

.tran 0.5p 3700p

.control
run
wrdata tx_mux4_pattern.txt v(q0) v(q1) v(q2) v(q3) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(c4p) v(c4n) i(Vmux) i(Vclock) v(nbias)
linearize v(vdd_mux) v(ck0) v(q0) v(q1) v(q2) v(q3) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) i(Vmux)
let half = mean(v(vdd_mux))/2
let d1 = v(t1p)-v(t1n)
let d2 = v(t2p)-v(t2n)
let d3 = v(t3p)-v(t3n)

* latency, word 3 opens slot 0 with a step from level 0 to 2
meas tran word_edge when v(ck0)=$&half rise=1 td=1400p
meas tran slot_open when d2=0 rise=1 td=1900p
let latency = slot_open-word_edge

* q edges of word 3
meas tran q0_edge when v(q0)=$&half rise=1 td=1940p
meas tran q1_edge when v(q1)=$&half rise=1 td=2065p
meas tran q2_edge when v(q2)=$&half rise=1 td=2190p
meas tran q3_edge when v(q3)=$&half rise=1 td=2315p

* supply over four words
meas tran i_mux avg i(Vmux) from=1000p to=3000p
let mux_current_ma = -1000*i_mux

let q_edges = vector(4)
let q_edges[0] = q0_edge
let q_edges[1] = q1_edge
let q_edges[2] = q2_edge
let q_edges[3] = q3_edge
let step = time[1]-time[0]
let start = time[0]

* check the thermometer code at every slot centre
compose levels values 0 1 0 1 1 2 2 0 2 3 1 3 3 0 3 2 1 2 3 0
compose previous values 0 0 1 0 1 1 2 2 0 2 3 1 3 3 0 3 2 1 2 3
let errors = 0
let swing = vector(3)+1
let high = vector(3)+1
let held = vector(3)+1
let j = 0
while j lt length(levels)
  let word = 1+floor(j/4)
  let slot = j-4*floor(j/4)
  let boundary = 500e-12*word+125e-12*slot+latency
  let centre = floor((boundary+62.5e-12-start)/step)
  let first = floor((boundary-30e-12-start)/step)
  let last = floor((boundary+30e-12-start)/step)
  let c = 1
  while c le 3
    if c eq 1
      let diff = d1
      let pin = v(t1p)*(levels[j] ge 1)+v(t1n)*(levels[j] lt 1)
    end
    if c eq 2
      let diff = d2
      let pin = v(t2p)*(levels[j] ge 2)+v(t2n)*(levels[j] lt 2)
    end
    if c eq 3
      let diff = d3
      let pin = v(t3p)*(levels[j] ge 3)+v(t3n)*(levels[j] lt 3)
    end
    let expected = levels[j] ge c
    let sample = diff[centre]
    if (sample gt 0) ne expected
      let errors = errors+1
    end
    if abs(sample) lt swing[c-1]
      let swing[c-1] = abs(sample)
    end
    if pin[centre] lt high[c-1]
      let high[c-1] = pin[centre]
    end
    * a held bit must keep its sign across the slot boundary
    if (j gt 0) and ((previous[j] ge c) eq expected)
      let window = diff[first,last]
      let margin = vecmin(window)
      if expected eq 0
        let margin = -vecmax(window)
      end
      if margin lt held[c-1]
        let held[c-1] = margin
      end
    end
    let c = c+1
  end
  let j = j+1
end

* delay from the q edge and 20 to 80 % time of every transition
let q_to_t_min = 1
let q_to_t_max = 0
let edge_min = 1
let edge_max = 0
let slot_sum = vector(4)*0
let slot_count = vector(4)*0
let j = 1
while j lt length(levels)
  let word = 1+floor(j/4)
  let slot = j-4*floor(j/4)
  let boundary = 500e-12*word+125e-12*slot+latency
  let first = floor((boundary-40e-12-start)/step)
  let last = floor((boundary+40e-12-start)/step)
  let c = 1
  while c le 3
    let now = levels[j] ge c
    if now ne (previous[j] ge c)
      if c eq 1
        let window = d1[first,last]
      end
      if c eq 2
        let window = d2[first,last]
      end
      if c eq 3
        let window = d3[first,last]
      end
      let sign = 2*now-1
      let behind = sign*window
      let size = length(window)
      let cross = step*mean(behind lt 0)*size
      let lower = step*mean(behind lt -0.6*swing[c-1])*size
      let upper = step*mean(behind lt 0.6*swing[c-1])*size
      let delay = boundary-40e-12+cross-(q_edges[slot]+500e-12*(word-3))
      let edge = upper-lower
      let q_to_t_min = q_to_t_min*(q_to_t_min le delay)+delay*(delay lt q_to_t_min)
      let q_to_t_max = q_to_t_max*(q_to_t_max ge delay)+delay*(delay gt q_to_t_max)
      let edge_min = edge_min*(edge_min le edge)+edge*(edge lt edge_min)
      let edge_max = edge_max*(edge_max ge edge)+edge*(edge gt edge_max)
      let slot_sum[slot] = slot_sum[slot]+delay
      let slot_count[slot] = slot_count[slot]+1
    end
    let c = c+1
  end
  let j = j+1
end

* average the delay of each slot
let q_to_t_slot0 = slot_sum[0]/slot_count[0]
let q_to_t_slot1 = slot_sum[1]/slot_count[1]
let q_to_t_slot2 = slot_sum[2]/slot_count[2]
let q_to_t_slot3 = slot_sum[3]/slot_count[3]

let swing_t1 = swing[0]
let swing_t2 = swing[1]
let swing_t3 = swing[2]
let high_min = vecmin(high)
let held_margin = vecmin(held)
let glitch = vecmin(swing)-held_margin
print errors latency q_to_t_min q_to_t_max q_to_t_slot0 q_to_t_slot1 q_to_t_slot2 q_to_t_slot3 swing_t1 swing_t2 swing_t3 high_min held_margin glitch edge_min edge_max mux_current_ma
if errors gt 0
  echo error: $&errors slot samples carry the wrong thermometer code
end
if held_margin le 0
  echo error: a held bit crosses the midpoint between slots
end
.endc
.end
