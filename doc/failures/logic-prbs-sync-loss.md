# Logic: PRBS counts that stop when sync is lost

The PRBS checker counted bits and errors only while in sync, and LOCKED does not depend on sync. A swap of polarity drops sync within a word. With either polynomial every inverted bit fails the self check, so sync never returns and ERROR_COUNT and BIT_COUNT stop, and between two reads such a link looked clean (design review, L23).

The checker now keeps a sticky flag, STATUS.sync_lost, and a count of losses, SYNC_LOSSES. A loss of sync in LOCKED sets the flag and adds one to the count, and both clear with the error and bit counts. The logic bench's cases `sync_loss_prbs7` and `sync_loss_prbs31` swap the polarity after lock and see both.

The first version of the case trained with PRBS7 and then with PRBS31 in one cocotb test. Each training made a harness of its own, and the first harness's background poll of STATUS and TAPS went on driving the APB beside the second. The PRBS31 half then read SYNC_LOSSES as 768, which is 0x300, the value of TAPS at the trained setting. Each polynomial is now a case of its own.
