* wakeclk cross-coupled pair

.subckt pair dp dn gp gn tail vss

* Sized for an excess gain a = g_m1 R_T n (1 - n) of 2.8 at tt with 0.56 mA a
* device. design/sizing.py gives 39 um from the gm/ID table and its estimate of
* the loaded tank; 44 um brings the stability bench's dm_loop_gain to 2.8.
xm1a dp gp tail vss sg13_lv_nmos w=44u l=0.13u ng=22 $ gm/ID near 11, 2 um fingers
xm1b dn gn tail vss sg13_lv_nmos w=44u l=0.13u ng=22 $ matches xm1a

.ends pair
