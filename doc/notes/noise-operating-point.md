# Noise bench operating point at 70 C

The darkres bench's .noise estimate at ff_hot and 4 nA read 0.28 pA of frozen noise against 24.8 pA at tt. It takes the copier's transconductance from two operating points, at the dark current and 1% above it, and reads 1.2 nS where about 110 nS is right. The only DC path across C_AZ was 1 TOhm, so the junction leakage at 70 C set IN 24 mV above N, and the second operating point moved IN by 28 mV along with G. The difference then held the source's move as well as the gate's.

Across C_AZ the bench now has 1 GOhm, still noiseless. IN sits 0.02 mV above N at ff_hot and stays there between the two operating points, and the copier reads 105.9 nS. C_AZ ties N to IN at every frequency that the write loop passes, so the lower resistance leaves the loop and its noise alone. The write_loop bench had the same 1 TOhm and now has the same 1 GOhm.
