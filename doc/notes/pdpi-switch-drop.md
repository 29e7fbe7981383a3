# PD-PI: code-dependent switch drop

The first cut had two shared XORs, each with one feedback pair and one ref quad, and the unit cells steered their tails between them. Its static transfer at tt bowed by 1.58 LSB (endpoint INL) with a DNL that ran from +0.35 to -0.45 LSB across the codes.

The XOR that carried more units dropped more voltage across its switches, so the units behind it saw a lower tail VDS. With the tails' finite output resistance the total detector current then depended on the square of the code, and the detector's duty multiplied that term straight into the output.

Each unit now has its own feedback pair (FBA and FBB legs) under one ref quad that always carries all 16 units. A unit's switch drop no longer depends on how many units share its side. The matched INL fell to 0.12 LSB at tt.
