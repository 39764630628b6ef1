* ---------------------------------------------------------------------------
* rnet.spice  5:7:5 polyphase summing resistors
* ---------------------------------------------------------------------------

.subckt rnet bb0 bb1 bb2 bb3 bb4 bb5 bb6 bb7 sum_ip sum_in sum_qp sum_qn tie15 tie37 vss

* One group is centred on each node, so every node sees 5 + 7 + 5 units.
* Groups 1 and 5, and 3 and 7, join their sums: the pairs are in antiphase,
* so the joined node rests at common mode and only loads its nodes. The two
* tie nodes are ports, because the bias servo senses the slices' output
* common mode on them.
* Widths set the 5:7:5 conductances at one length. 65 um2 and more keeps the
* ratio error near 0.2 % sigma, and the contact resistance scales with 1/w too.

* group 0
xr0l    bb7    sum_ip  vss rppd w=5u l=13u
xr0c    bb0    sum_ip  vss rppd w=7u l=13u
xr0r    bb1    sum_ip  vss rppd w=5u l=13u

* group 1
xr1l    bb0    tie15   vss rppd w=5u l=13u
xr1c    bb1    tie15   vss rppd w=7u l=13u
xr1r    bb2    tie15   vss rppd w=5u l=13u

* group 2
xr2l    bb1    sum_qp  vss rppd w=5u l=13u
xr2c    bb2    sum_qp  vss rppd w=7u l=13u
xr2r    bb3    sum_qp  vss rppd w=5u l=13u

* group 3
xr3l    bb2    tie37   vss rppd w=5u l=13u
xr3c    bb3    tie37   vss rppd w=7u l=13u
xr3r    bb4    tie37   vss rppd w=5u l=13u

* group 4
xr4l    bb3    sum_in  vss rppd w=5u l=13u
xr4c    bb4    sum_in  vss rppd w=7u l=13u
xr4r    bb5    sum_in  vss rppd w=5u l=13u

* group 5
xr5l    bb4    tie15   vss rppd w=5u l=13u
xr5c    bb5    tie15   vss rppd w=7u l=13u
xr5r    bb6    tie15   vss rppd w=5u l=13u

* group 6
xr6l    bb5    sum_qn  vss rppd w=5u l=13u
xr6c    bb6    sum_qn  vss rppd w=7u l=13u
xr6r    bb7    sum_qn  vss rppd w=5u l=13u

* group 7
xr7l    bb6    tie37   vss rppd w=5u l=13u
xr7c    bb7    tie37   vss rppd w=7u l=13u
xr7r    bb0    tie37   vss rppd w=5u l=13u

.ends rnet
