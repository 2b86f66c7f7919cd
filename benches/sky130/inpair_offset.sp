* figlio_inpair input offset at 2 uA per side

xdut inp inn da db s figlio_inpair

itail 0   s   dc 4u
vinn  inn 0   dc 0.9
vid   inp inn dc 0
vda   da  0   dc 0.6
vdb   db  0   dc 0.6

.control
set num_threads=1

* balance point of the drain currents
dc vid -0.03 0.03 0.0001
let imbalance = i(vda) - i(vdb)
meas dc vos when imbalance = 0
let offset = vos * 1e3
echo "offset_mv = $&offset"

* current per side at balance
op
let iside = i(vda) * 1e6
echo "iside_ua = $&iside"
.endc

.end
