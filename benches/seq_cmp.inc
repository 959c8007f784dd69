* comparator decisions of one normal conversion

* cmp is low through the reset search and the first six coarse decisions, then
* high, so six coarse steps fire and every fine step goes down. Times count
* from the clock edge that takes the start pulse.
vcmp cmp_src 0 pwl(0 0 6u 0 6.001u {vdd}) td={t_start}
