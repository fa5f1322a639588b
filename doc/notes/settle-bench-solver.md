# One-shot fault crashes the line-settling deck at ss_hot

With the cascode lines that follow Vbe, the planted one-shot fault (one-shot resistor cut to a tenth) was no longer caught by the line-settling row, because its deck at ss_hot found no power-down operating point and stopped ("Transient op failed, timestep too small"). In power-down the shunt of each cascode line floats between its cut feed and its open foot, and KLU, which the deck used to save time, did not converge there. The same deck with the default solver converged in 85 s.

Fix: the line-settling deck runs without KLU. The wake decks keep it, because they converge at every corner.
