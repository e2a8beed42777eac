* ring7's net power, inputs less what it hands to clkgen, and clkgen's logic
let pring = v(vin)*i(vmringin) + v(vstore)*i(vmringstore) + v(s1)*i(vmringboost)
+ - v(vck)*i(vmvck) - v(vb)*i(vmvb)
let plog = v(vb)*i(vmlog)
let vin = v(vin)
let vck = v(vck)
let vb = v(vb)
let s1 = v(s1)
let vstore = v(vstore)
let ph1 = v(ph1)
let ph2 = v(ph2)
let k1 = v(k1)
let k1b = v(k1b)
let k2 = v(k2)
let k2b = v(k2b)
let n0 = v(n0)
let n1 = v(n1)
let stop = v(stop_src)
let warm = v(xring.warm)
let iin = i(vmin)
let ihold = i(vmhold)
let iprobe = i(vmprobe)
let iringstore = i(vmringstore)
wrdata waves.txt vin vck vb s1 vstore ph1 ph2 k1 k1b k2 k2b n0 n1 stop warm iin ihold iprobe iringstore pring plog
