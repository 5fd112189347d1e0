* BHARS read and write of the far cell, run and measures
.tran 20p 102n

.control
set num_threads=1
save v(sbl) v(sblb) v(sae) v(dout) v(wl15) v(vdd)
run
let half = v(vdd)[0]/2

* split at SAE in each read
meas tran sbl_first find v(sbl) when v(sae)=half rise=1
meas tran sblb_first find v(sblb) when v(sae)=half rise=1
meas tran sbl_zero find v(sbl) when v(sae)=half rise=2
meas tran sblb_zero find v(sblb) when v(sae)=half rise=2
meas tran sbl_one find v(sbl) when v(sae)=half rise=3
meas tran sblb_one find v(sblb) when v(sae)=half rise=3
let split_first_mv = (sbl_first - sblb_first)*1000
let split0_mv = (sblb_zero - sbl_zero)*1000
let split1_mv = (sbl_one - sblb_one)*1000

* dout late in each read cycle
meas tran sample_first find v(dout) at=19n
meas tran sample_zero find v(dout) at=59n
meas tran sample_one find v(dout) at=99n
let dout0 = sample_zero
let dout1 = sample_one

* WL to dout in the reads of 0 and 1
meas tran wl_zero when v(wl15)=half rise=3
meas tran dout_fall when v(dout)=half fall=1 from=42n
meas tran wl_one when v(wl15)=half rise=5
meas tran dout_rise when v(dout)=half rise=1 from=82n
let access0_ns = (dout_fall - wl_zero)*1e9
let access1_ns = (dout_rise - wl_one)*1e9

* count wrong reads and splits of the wrong sign
let errors = 0
if sample_first < half
  let errors = errors + 1
end
if dout0 > half
  let errors = errors + 1
end
if dout1 < half
  let errors = errors + 1
end
if split_first_mv <= 0
  let errors = errors + 1
end
if split0_mv <= 0
  let errors = errors + 1
end
if split1_mv <= 0
  let errors = errors + 1
end

echo "dout0 = $&dout0"
echo "dout1 = $&dout1"
echo "split0_mv = $&split0_mv"
echo "split1_mv = $&split1_mv"
echo "split_first_mv = $&split_first_mv"
echo "access0_ns = $&access0_ns"
echo "access1_ns = $&access1_ns"
echo "errors = $&errors"
.endc
