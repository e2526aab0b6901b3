/*
 * mystrobe.h: C bring-up of the mystrobe PLL, written against a two-call register-access layer that the
 * user supplies (a bus bridge on chip, the co-simulation's bus master in test):
 *
 *     uint16_t mystrobe_rd(uint8_t a);            read register a (6-bit address)
 *     void     mystrobe_wr(uint8_t a, uint16_t d); write d to register a
 *
 * Nothing else here touches hardware. The register bus is clocked by the reference: with no reference,
 * a bus access does not complete; the lock and err pins need no bus.
 */
#ifndef MYSTROBE_H
#define MYSTROBE_H

#include <stdint.h>

/* Return codes of mystrobe_bringup() (0..6) and mystrobe_status() (all eight). */
enum {
    MYSTROBE_OK = 0,        /* locked, no error flag */
    MYSTROBE_BAND_ERR = 1,  /* the band search found no band that reaches 32 x fref: loop left open */
    MYSTROBE_LOCK_ERR = 2,  /* no lock within the lock detector's windows after loop close, or lock lost */
    MYSTROBE_NOFB_ERR = 3,  /* no edges from the divider */
    MYSTROBE_REF_LOST = 4,  /* the reference stopped (fb-clocked watchdog) */
    MYSTROBE_TIMEOUT = 5,   /* neither lock nor an error flag within MYSTROBE_POLL_MAX status reads */
    MYSTROBE_BAD_REF = 6,   /* ref_khz outside 195000..205000: refused, no register touched */
    MYSTROBE_BUSY = 7       /* mystrobe_status() only: sequencer running, no lock and no error yet */
};

/* Bounds of the reference the loop is specified for (kHz) and the REF register's steps (kHz). */
#define MYSTROBE_REF_MIN_KHZ 195000u
#define MYSTROBE_REF_MAX_KHZ 205000u
#define MYSTROBE_REF_STEP_KHZ 2500u

/* Status reads before mystrobe_bringup() gives up with MYSTROBE_TIMEOUT. One read takes one reference
 * cycle on the bus; the slowest path that ends in a flag (search, loop close, four 256-cycle lock windows)
 * takes about 2000 reference cycles after a start, so 8192 reads leave four times that. */
#ifndef MYSTROBE_POLL_MAX
#define MYSTROBE_POLL_MAX 8192u
#endif

/* Register-access layer (supplied by the user). */
uint16_t mystrobe_rd(uint8_t a);
void mystrobe_wr(uint8_t a, uint16_t d);

/*
 * Bring the PLL up for a reference of ref_khz kHz. A reference outside 195000..205000 is refused with
 * MYSTROBE_BAD_REF before any register access. Otherwise: waits until ID reads right (the logic is out of
 * reset), stops the sequencer that started by itself at reset, loads REF with the nearest of its five steps
 * (195, 197.5, 200, 202.5, 205 MHz; it selects the proportional-pump trim), clears the sticky flags,
 * starts the sequencer (band search, loop close, lock detect) and polls STATUS. Returns MYSTROBE_OK on
 * lock, the first error flag seen (REF_LOST, NOFB_ERR, BAND_ERR, LOCK_ERR in that order of precedence),
 * or MYSTROBE_TIMEOUT when neither came within MYSTROBE_POLL_MAX status reads (or ID did not read right
 * within as many reads: no answering logic on the bus).
 */
int mystrobe_bringup(uint32_t ref_khz);

/* One STATUS read: MYSTROBE_OK if locked with no error flag, an error flag's code (as above; loss of lock
 * after lock reads as MYSTROBE_LOCK_ERR), else MYSTROBE_BUSY. */
int mystrobe_status(void);

/* Clear the sticky error flags (they also clear on the next mystrobe_bringup()). */
void mystrobe_clear(void);

#endif
