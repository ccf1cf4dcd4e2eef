# Model period and the copier's answer to IN's sag

With its packet from the drawn core, the model still read the period at 2 nA 0.78 to 0.86% short of the transistor record at every corner. IN sits below VREF by the CTIA's current over its input pair's gm, 184 to 210 uV per nA in the model_packet bench. The copier's source sits on IN while its gate is held, so the copier sources more current as IN sags, at 1/UT. At 1 nA of dark current that is about 8 pA per nA of signal, which the CTIA no longer integrates. The model's copier took no part in acquisition, and the copier's share of a dump was scaled by n UT where the source acts at UT.

The model bench now fits IN's level before each dump against the CTIA's current (in_sag) and writes UT at the corner's temperature. The model divides every input current and charge packet by 1 + I_copy·in_sag/UT, and the dump's share uses exp(-dV/UT). In run C the model is 0.174, 0.145 and 0.194% from the record at tt, ss_cold and ff_hot. The logic bench's expected counts take the same factor.
