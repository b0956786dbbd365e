* double injection on a loop of known gain, one copy, the two injections in turn

* Amplifier of gain 100 behind 1 kohm, a 10 kohm + 10 kohm divider, 10 kohm at the forward side
.param gain=100
eamp o1 0 fby 0 {-gain}
ro o1 o 1k
rf1 o fbx 10k
rf2 fbx 0 10k
rin fby 0 10k
vz fby fbx dc 0 ac 1
iz 0 fbx dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let n = 0
foreach g 100 200
  let n = n + 1
  alterparam gain = $g
  reset
  alter vz acmag = 1
  alter iz acmag = 0
  ac dec 10 1k 1meg
  wrdata loop{$&n}-v.data v(fbx) v(fby)
  alter vz acmag = 0
  alter iz acmag = 1
  ac dec 10 1k 1meg
  wrdata loop{$&n}-i.data vz#branch
end
.endc
.end
