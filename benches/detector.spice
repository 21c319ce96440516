* detector charge
* 4 ns pulse of q at tq; ac 1 makes it the enc bench's noise input
idet in vssq_w dc 0 ac 1 pwl(0 0 {tq} 0 {tq+0.2n} {q/3.8n} {tq+3.8n} {q/3.8n} {tq+4n} 0)
