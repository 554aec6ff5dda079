Stage delays of the extracted line pair split into CSIn and CSIp halves
* ---------------------------------------------------------------------------
* stage_split.sp   CSIn and CSIp halves of every stage
* ---------------------------------------------------------------------------
* header.spice is written for each corner by ligand_timing.mechanism. It
* holds the models, .temp, vdd, largest and the extracted line_pair.
.include header.spice

.param lead   = 20n
.param edge   = 1n
.param input  = 2m
.param window = 20u

.csparam half    = {vdd/2}
.csparam top     = {0.9*vdd}
.csparam supply  = {vdd}
.csparam upper   = {vdd/2 + input/2}
.csparam lower   = {vdd/2 - input/2}
.csparam window  = {window}
.csparam largest = {largest}

* ---------------------------------------------------------------------------
* Supplies, clock, inputs and words
* ---------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vss   vss  0 0
vclk  clk  0 pulse(0 {vdd} {lead} {edge} {edge} 1 2)
vinp  inp  0 {vdd/2}
vinn  inn  0 {vdd/2}
vap0  ap0  0 {vdd}
vap1  ap1  0 {vdd}
vap2  ap2  0 {vdd}
vap3  ap3  0 {vdd}
vap4  ap4  0 {vdd}
vap5  ap5  0 {vdd}
vap6  ap6  0 {vdd}
van0  an0  0 {vdd}
van1  an1  0 {vdd}
van2  an2  0 {vdd}
van3  an3  0 {vdd}
van4  an4  0 {vdd}
van5  an5  0 {vdd}
van6  an6  0 {vdd}

xpair vdd vss clk inp inn ap0 ap1 ap2 ap3 ap4 ap5 ap6 an0 an1 an2 an3 an4 an5 an6 outp outn line_pair

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Conversions
* ---------------------------------------------------------------------------
* ones is the word of all ones at 0 mV, cleared the same with bit 3 (a3,
* the varactor on st4) at 0 in both lines, and input all ones at +2 mV.
* Each transient stops once both outputs are high.
let index = 0
foreach run ones cleared input
  let index = index + 1
  if index = 2
    alter vap3 dc=0
    alter van3 dc=0
  end
  if index = 3
    alter vap3 dc=$&supply
    alter van3 dc=$&supply
    alter vinp dc=$&upper
    alter vinn dc=$&lower
  end
  stop when v(outp) > $&top when v(outn) > $&top
  tran 0.1n $&window 0 $&largest
  delete all

* ---------------------------------------------------------------------------
* Crossings
* ---------------------------------------------------------------------------
* Every CSIn output falls and every CSIp output rises. The extracted netlist
* keeps the schematic's nets as xplus_NET and xminus_NET.
  let start = -1
  meas tran start when v(clk)=$&half rise=1
  echo "split $run clock clk $&start"
  foreach line plus minus
    foreach k 0 1 2 3 4 5 6 7 8
      let fall = -1
      meas tran fall when v(xpair.x{$line}_mid{$k})=$&half fall=1
      echo "split $run $line mid$k $&fall"
      if $k < 8
        let rise = -1
        meas tran rise when v(xpair.x{$line}_st{$k})=$&half rise=1
        echo "split $run $line st$k $&rise"
      end
    end

* Trip voltage of the CSIn after the trimmed varactor, and the CSIp's
* input when st4 is halfway to it
    let trip = -1
    meas tran trip find v(xpair.x{$line}_st4) when v(xpair.x{$line}_mid5)=$&half fall=1
    echo "split $run $line trip $&trip"
    let level = trip / 2
    let gate = -1
    meas tran gate find v(xpair.x{$line}_mid4) when v(xpair.x{$line}_st4)=$&level rise=1
    echo "split $run $line gate $&gate"
  end
  let rise = -1
  meas tran rise when v(outp)=$&half rise=1
  echo "split $run plus out $&rise"
  let rise = -1
  meas tran rise when v(outn)=$&half rise=1
  echo "split $run minus out $&rise"
  destroy all
end

echo "split end"
quit
.endc
.end
