* logic deck whose burst is longer than the wake deck's
.param t_release=0.3u t_lead=0 t_burst=1u t_tail=0.3u
.end
