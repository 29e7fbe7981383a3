# Rising feedback edge moved with the odd high time

With half switching between odd and even codes at tt and 4.8 GHz, the rising edges of FBA and FBB moved by up to 2.9 ps against ck (53.3 ps to 56.2 ps), and the FBA period read 8.009 or 8.986 periods in the cycles where half changed.

The output gate of each retiming path is FBA = Q1 or (odd and Q2), built as one OAI gate. Its series pull-up had the device driven by the inverted odd bit next to the output. For an odd code that device was on, so the node between the two series devices hung on the output while it rose, and the rising edge was slower than for an even code. FBA and FBB moved together, so the skew between them stayed below 0.4 ps, but the absolute edge depended on the code.

The two series devices were swapped, so the device driven by Q2n sits next to the output and is off when the output rises. The rising edge now lies 53.33 ps to 53.38 ps after ck for every code. The falling edge still differs between odd and even codes, because it is made by a different clock edge, and it is fixed for a given word.

Inverting the polarity of the whole retiming path was tried first, with an AOI gate in place of the OAI gate. Its two series pull-up devices charged the output and the FBC inverter too slowly, and the falling edges of FBA and FBB were 16 ps apart, so that version was not kept.
