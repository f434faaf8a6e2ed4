* Time-step pacing for a wake-up on kit cells

* Pace the time step at PD falling
* Set a breakpoint every 0.5 ns from 0.99 us to 1.45 us, while the sequencer's rail comes up,
* because the kit cells stop ngspice with "timestep too small" when a long step meets an edge.
vpacepd PACEPD 0 pulse(0 1m 0.99u 0.5n 0.5n 0.5n 2n 230)
rpacepd PACEPD 0 1meg

* Pace the time step at the reset release
* Set a breakpoint every 1 ns from 1.95 us to 3.6 us after PD falls, a window that holds the
* release at every corner: 2.36 us at ff, 1.32 V, 0 C and 3.39 us at ss, 1.32 V, 85 C.
vpacereset PACERESET 0 pulse(0 1m 3.05u 1n 1n 1n 4n 413)
rpacereset PACERESET 0 1meg

* Pace the time step at each clock edge
* Set a breakpoint every 0.5 ns through the first 13 ns of each edge, because the cells lose
* edges or stop the run when a long step meets one, and let the step grow between edges.
vpaceclock PACECLOCK 0 pwl(0n 0 0.5n 0 1n 0 1.5n 0 2n 0 2.5n 0 3n 0 3.5n 0 4n 0 4.5n 0 5n 0 5.5n 0 6n 0 6.5n 0 7n 0 7.5n 0 8n 0 8.5n 0 9n 0 9.5n 0 10n 0 10.5n 0 11n 0 11.5n 0 12n 0 12.5n 0 13n 0 500n 0 500.5n 0 501n 0 501.5n 0 502n 0 502.5n 0 503n 0 503.5n 0 504n 0 504.5n 0 505n 0 505.5n 0 506n 0 506.5n 0 507n 0 507.5n 0 508n 0 508.5n 0 509n 0 509.5n 0 510n 0 510.5n 0 511n 0 511.5n 0 512n 0 512.5n 0 513n 0 1000n 0) r=0 td=1.5u
rpaceclock PACECLOCK 0 1meg
