# Ready's fall on pd counted as a code-step fall

The first run of the logic bench at tt reported 35 failures on the unchanged sequencer. Each case that raised pd after ready had risen read one more fall of ready than expected, at edge 0, and the first case read en and the code release at edge 0.

The bench clears its record of ready's transitions when pd rises, but the sampler still held ready's value from before pd, so the asynchronous fall that pd causes was logged as a fall of the next wake-up. The first case starts with pd already high, so its record was never cleared.

The record, including the last sampled ready, is now cleared at time zero and on every rise of pd. The same run then read 0 failures in 610 checks.
