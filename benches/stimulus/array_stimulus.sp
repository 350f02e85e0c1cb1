* array_stimulus.sp    core pin sources, written by python3 -m alyra.array --stimulus
.param run_end=61n
vpaddr0     src_paddr0     0 pwl(0n 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd} 51n {vdd}
+ 51.1n 0)
vdaddr0     src_daddr0     0 pwl(0n 0 21n 0 21.1n {vdd} 51n {vdd} 51.1n 0)
vpaddr1     src_paddr1     0 pwl(0n 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd} 51n {vdd}
+ 51.1n 0)
vdaddr1     src_daddr1     0 pwl(0n 0 21n 0 21.1n {vdd} 51n {vdd} 51.1n 0)
vpaddr2     src_paddr2     0 pwl(0n 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd} 51n {vdd}
+ 51.1n 0)
vdaddr2     src_daddr2     0 pwl(0n 0 21n 0 21.1n {vdd} 51n {vdd} 51.1n 0)
vpaddr3     src_paddr3     0 pwl(0n 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd} 51n {vdd}
+ 51.1n 0)
vdaddr3     src_daddr3     0 pwl(0n 0 21n 0 21.1n {vdd} 51n {vdd} 51.1n 0)
vdin0       src_din0       0 pwl(0n 0 11n 0 11.1n {vdd})
vdin1       src_din1       0 pwl(0n 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0)
vdin2       src_din2       0 pwl(0n 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0 31n 0 31.1n {vdd})
vdin3       src_din3       0 pwl(0n 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
vdin4       src_din4       0 pwl(0n 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
vdin5       src_din5       0 pwl(0n 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0)
vdin6       src_din6       0 pwl(0n 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0 31n 0 31.1n {vdd})
vdin7       src_din7       0 pwl(0n 0 11n 0 11.1n {vdd})
vdin8       src_din8       0 pwl(0n 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0)
vdin9       src_din9       0 pwl(0n 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0 31n 0 31.1n {vdd})
vdin10      src_din10      0 pwl(0n 0 11n 0 11.1n {vdd})
vdin11      src_din11      0 pwl(0n 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
vpre_p_b    src_pre_p_b    0 pwl(0n 0 1.4n 0 1.5n {vdd} 5.3n {vdd} 5.4n 0 11.4n 0 11.5n {vdd} 15.3n {vdd}
+ 15.4n 0 21.4n 0 21.5n {vdd} 25.3n {vdd} 25.4n 0 31.4n 0 31.5n {vdd} 35.3n {vdd}
+ 35.4n 0 41.4n 0 41.5n {vdd} 45.3n {vdd} 45.4n 0 51.4n 0 51.5n {vdd} 55.3n {vdd}
+ 55.4n 0)
vpenable    src_penable    0 pwl(0n 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0 12n 0 12.1n {vdd} 14.5n {vdd}
+ 14.6n 0 22n 0 22.1n {vdd} 24.5n {vdd} 24.6n 0 32n 0 32.1n {vdd} 34.5n {vdd}
+ 34.6n 0 42n 0 42.1n {vdd} 44.5n {vdd} 44.6n 0 52n 0 52.1n {vdd} 54.5n {vdd}
+ 54.6n 0)
vwrite      src_write      0 pwl(0n 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0 12n 0 12.1n {vdd} 14.5n {vdd}
+ 14.6n 0 32n 0 32.1n {vdd} 34.5n {vdd} 34.6n 0)
vread       src_read       0 pwl(0n 0 22n 0 22.1n {vdd} 24.5n {vdd} 24.6n 0 42n 0 42.1n {vdd} 44.5n {vdd}
+ 44.6n 0 52n 0 52.1n {vdd} 54.5n {vdd} 54.6n 0)
vpre_d_b    src_pre_d_b    0 pwl(0n 0 11.4n 0 11.5n {vdd} 15.3n {vdd} 15.4n 0 21.4n 0 21.5n {vdd} 25.3n {vdd}
+ 25.4n 0 31.4n 0 31.5n {vdd} 35.3n {vdd} 35.4n 0 41.4n 0 41.5n {vdd} 45.3n {vdd}
+ 45.4n 0 51.4n 0 51.5n {vdd} 55.3n {vdd} 55.4n 0)
vdenable    src_denable    0 pwl(0n 0 12n 0 12.1n {vdd} 14.5n {vdd} 14.6n 0 22n 0 22.1n {vdd} 24.5n {vdd}
+ 24.6n 0 32n 0 32.1n {vdd} 34.5n {vdd} 34.6n 0 42n 0 42.1n {vdd} 44.5n {vdd}
+ 44.6n 0 52n 0 52.1n {vdd} 54.5n {vdd} 54.6n 0)
vcapture    src_capture    0 pwl(0n 0 13.9n 0 14n {vdd} 14.3n {vdd} 14.4n 0 23.9n 0 24n {vdd} 24.3n {vdd}
+ 24.4n 0 33.9n 0 34n {vdd} 34.3n {vdd} 34.4n 0 43.9n 0 44n {vdd} 44.3n {vdd}
+ 44.4n 0 53.9n 0 54n {vdd} 54.3n {vdd} 54.4n 0)
