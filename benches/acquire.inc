* pha_top in its fixture, with the bench build of the sequencer. The product
* ignores a trig until 1920 clk periods (60 us) have passed since the last
* trig edge, which the recovery bench shows after 1000 MIP. These benches
* space their trigs by 7 to 26 us and stop clk between acquisitions, so they
* take a build whose count is BENCH_RECOVERY periods (benches/stimulus.py),
* and the stimulus checks that clk runs through it before every trig. Their
* charges before the last are at most 50 MIP, high-gain or just clamped.
.include fixture.inc
.model pha_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pha_seq_bench.vvp"]
