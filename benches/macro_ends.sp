* ------------------------------------------------------------------------------
* macro_ends.sp   Whole macro, raw reads of rows 0 and 15
* ------------------------------------------------------------------------------

.param program = 1
.include benches/macro_top.inc

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Each raw read is compared with the settled state of its row's cells, taken
* as p1 falls (the row is still at full supply), and the key bits the host
* captured after ready. The run stops once the host raises done.

.control
save vdd p1 ready err done key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13
+ key14 key15 xmac.xarr.xcore.xrow.x0.data xmac.xarr.xcore.xrow.x0.datan
+ xmac.xarr.xcore.xrow.x1.data xmac.xarr.xcore.xrow.x1.datan xmac.xarr.xcore.xrow.x2.data
+ xmac.xarr.xcore.xrow.x2.datan xmac.xarr.xcore.xrow.x3.data xmac.xarr.xcore.xrow.x3.datan
+ xmac.xarr.xcore.xrow.x4.data xmac.xarr.xcore.xrow.x4.datan xmac.xarr.xcore.xrow.x5.data
+ xmac.xarr.xcore.xrow.x5.datan xmac.xarr.xcore.xrow.x6.data xmac.xarr.xcore.xrow.x6.datan
+ xmac.xarr.xcore.xrow.x7.data xmac.xarr.xcore.xrow.x7.datan xmac.xarr.xcore.xrow.x8.data
+ xmac.xarr.xcore.xrow.x8.datan xmac.xarr.xcore.xrow.x9.data xmac.xarr.xcore.xrow.x9.datan
+ xmac.xarr.xcore.xrow.x10.data xmac.xarr.xcore.xrow.x10.datan xmac.xarr.xcore.xrow.x11.data
+ xmac.xarr.xcore.xrow.x11.datan xmac.xarr.xcore.xrow.x12.data xmac.xarr.xcore.xrow.x12.datan
+ xmac.xarr.xcore.xrow.x13.data xmac.xarr.xcore.xrow.x13.datan xmac.xarr.xcore.xrow.x14.data
+ xmac.xarr.xcore.xrow.x14.datan xmac.xarr.xcore.xrow.x15.data xmac.xarr.xcore.xrow.x15.datan
+ xmac.xarr.xr15.x0.data xmac.xarr.xr15.x0.datan xmac.xarr.xr15.x1.data xmac.xarr.xr15.x1.datan
+ xmac.xarr.xr15.x2.data xmac.xarr.xr15.x2.datan xmac.xarr.xr15.x3.data xmac.xarr.xr15.x3.datan
+ xmac.xarr.xr15.x4.data xmac.xarr.xr15.x4.datan xmac.xarr.xr15.x5.data xmac.xarr.xr15.x5.datan
+ xmac.xarr.xr15.x6.data xmac.xarr.xr15.x6.datan xmac.xarr.xr15.x7.data xmac.xarr.xr15.x7.datan
+ xmac.xarr.xr15.x8.data xmac.xarr.xr15.x8.datan xmac.xarr.xr15.x9.data xmac.xarr.xr15.x9.datan
+ xmac.xarr.xr15.x10.data xmac.xarr.xr15.x10.datan xmac.xarr.xr15.x11.data xmac.xarr.xr15.x11.datan
+ xmac.xarr.xr15.x12.data xmac.xarr.xr15.x12.datan xmac.xarr.xr15.x13.data xmac.xarr.xr15.x13.datan
+ xmac.xarr.xr15.x14.data xmac.xarr.xr15.x14.datan xmac.xarr.xr15.x15.data xmac.xarr.xr15.x15.datan
stop when v(done) > 0.8
tran 1n 800n

let vs = v(vdd)[0]
let half = vs / 2
let read_errors = 0
let ones = 0
let cells = 0
let split_min = 10
let missing = 0
let k = 0
set one = 1
set zero = 0
foreach path xmac.xarr.xcore.xrow xmac.xarr.xr15
  let k = k + 1
  let t_settled = -1
  let t_ready = -1
  meas tran t_settled when v(p1)=$&half fall=$&k
  meas tran t_ready when v(ready)=$&half rise=$&k
  if t_settled lt 0 or t_ready lt 0
    let missing = missing + 1
    let t_settled = 0
    let t_ready = 0
  end
  let t_key = t_ready + 15e-9
  set bits = ""
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran node_a find v({$path}.x{$c}.data) at=$&t_settled
    meas tran node_b find v({$path}.x{$c}.datan) at=$&t_settled
    meas tran key_bit find v(key{$c}) at=$&t_key
    let state = node_a gt node_b
    let read = key_bit gt half
    if state ne read
      let read_errors = read_errors + 1
    end
    if abs(node_a - node_b) lt split_min
      let split_min = abs(node_a - node_b)
    end
    let ones = ones + state
    let cells = cells + 1
    if state gt 0
      set bits = "$bits$one"
    else
      set bits = "$bits$zero"
    end
  end
  echo "bitmap $path $bits"
end

* an evaluation that never completed counts all of its bits as errors
let read_errors = read_errors + 16 * missing
let ones_pct = 100 * ones / cells
let split_min_mv = split_min * 1e3
let t_run_us = time[length(time) - 1] * 1e6
echo "read_errors = $&read_errors"
echo "ones_pct = $&ones_pct"
echo "missing_reads = $&missing"
echo "split_min_mv = $&split_min_mv"
echo "t_run_us = $&t_run_us"
.endc

.end
