/* mystrobe_regs.h: the register map of mystrobe_logic (rtl/mystrobe_logic.sv), the hardware's
 * registers only. Bus: addr[5:0], wdata[15:0], we, re, rdata[15:0], all in the ref_clk domain; the bus
 * timing, the sequencer's states and the flags are described in rtl/README.md. */
#ifndef MYSTROBE_REGS_H
#define MYSTROBE_REGS_H

/* ---- addresses ---- */
#define MYSTROBE_ID          0x00u  /* RO: identification */
#define MYSTROBE_CTRL        0x01u  /* WO (reads 0): start, stop */
#define MYSTROBE_STATUS      0x02u  /* RO live bits, W1C sticky flags */
#define MYSTROBE_REF         0x03u  /* RW: reference code 0..4 */
#define MYSTROBE_BAND        0x04u  /* RO: the band whose row drives the outputs (the chosen band after the search) */
#define MYSTROBE_TRIM        0x05u  /* RO: the applied proportional-pump code ip_code */
#define MYSTROBE_SEARCH      0x06u  /* RW: settle cycles, window W */
#define MYSTROBE_LOCKCFG     0x07u  /* RW: lock detector */
#define MYSTROBE_MEAS        0x08u  /* RO: the last frequency measurement (signed) */
#define MYSTROBE_PHASE       0x09u  /* RO: the sampled fb phase {Gray count n, Johnson state} */
#define MYSTROBE_TRIMTAB(r)  (0x10u + (r))   /* RW: base ip code for ref_code r = 0..4 (0x10..0x14) */
#define MYSTROBE_TABLE(b)    (0x20u + (b))   /* RW: joint table row of band b = 0..15 (0x20..0x2F) */

#define MYSTROBE_NREF        5u
#define MYSTROBE_NBAND       16u

/* ---- ID ---- */
#define MYSTROBE_ID_VALUE    0x6D01u   /* 'm', revision 1 */

/* Read of an address that does not exist (and of 0x15..0x17): this value, no other effect. */
#define MYSTROBE_MISSING_READ 0xFFFFu

/* ---- CTRL (write; reads 0) ---- */
#define MYSTROBE_CTRL_START  0x0001u   /* re-run the sequencer; refused (REG_ERR) while busy */
#define MYSTROBE_CTRL_STOP   0x0002u   /* everything off, loop open, divider held: state IDLE */
/* START and STOP together, or any other bit set: refused (REG_ERR) */

/* ---- STATUS ---- */
#define MYSTROBE_ST_LOCK      0x0001u  /* live: the lock pin */
#define MYSTROBE_ST_LOL       0x0002u  /* sticky: a lock window failed after lock */
#define MYSTROBE_ST_BAND_ERR  0x0004u  /* sticky: target outside the end band's reach; loop left open */
#define MYSTROBE_ST_LOCK_ERR  0x0008u  /* sticky: no lock within LOCKCFG.maxwin windows of loop close; hold */
#define MYSTROBE_ST_NOFB_ERR  0x0010u  /* sticky: no fb edge for 32 ref cycles with the divider running; hold */
#define MYSTROBE_ST_REF_LOST  0x0020u  /* sticky: the fb-clocked watchdog saw no ref for 16 fb cycles */
#define MYSTROBE_ST_REG_ERR   0x0040u  /* sticky: a bus write was refused */
#define MYSTROBE_ST_BUSY      0x0080u  /* live: state is BIAS, RF, SEARCH, CLOSE or LOCKDET */
#define MYSTROBE_ST_STATE_SHIFT 8u
#define MYSTROBE_ST_STATE_MASK  0x0F00u /* live: sequencer state, values below */
#define MYSTROBE_ST_FLAGS     0x007Eu  /* the sticky flags: write 1s here to clear them (W1C) */
#define MYSTROBE_ST_ERRORS    0x003Cu  /* BAND_ERR | LOCK_ERR | NOFB_ERR | REF_LOST */
/* A STATUS write with bit 0 or any of bits 15..7 set is refused (REG_ERR) and clears nothing. */

/* sequencer states (STATUS[11:8]) */
#define MYSTROBE_STATE_IDLE    0u
#define MYSTROBE_STATE_BIAS    1u
#define MYSTROBE_STATE_RF      2u
#define MYSTROBE_STATE_SEARCH  3u
#define MYSTROBE_STATE_CLOSE   4u
#define MYSTROBE_STATE_LOCKDET 5u
#define MYSTROBE_STATE_LOCKED  6u
#define MYSTROBE_STATE_ERROR   7u

/* ---- REF ---- */
#define MYSTROBE_REF_MASK    0x0007u   /* ref_code: 0..4 = 195, 197.5, 200, 202.5, 205 MHz; > 4 refused */
#define MYSTROBE_REF_RESET   2u

/* ---- BAND, TRIM ---- */
#define MYSTROBE_BAND_MASK   0x000Fu
#define MYSTROBE_TRIM_MASK   0x000Fu   /* ip_code = clamp(TRIMTAB[ref_code] + ip_adj(band), 0, 15) */

/* ---- SEARCH ---- */
#define MYSTROBE_SEARCH_SETTLE_MASK  0x00FFu  /* settle cycles before each window, 4..255 (< 4 refused) */
#define MYSTROBE_SEARCH_WSEL_SHIFT   8u
#define MYSTROBE_SEARCH_WSEL_MASK    0x0300u  /* W = 32 << wsel: 32, 64, 128, 256 */
#define MYSTROBE_SEARCH_RESET        0x0114u  /* settle 20, W = 64 */

/* ---- LOCKCFG ---- */
#define MYSTROBE_LOCKCFG_CENTRE_MASK  0x000Fu  /* expected sampled Johnson state at lock */
#define MYSTROBE_LOCKCFG_PTOL_SHIFT   4u
#define MYSTROBE_LOCKCFG_PTOL_MASK    0x0030u  /* phase tolerance, counts */
#define MYSTROBE_LOCKCFG_DTOL_SHIFT   6u
#define MYSTROBE_LOCKCFG_DTOL_MASK    0x00C0u  /* drift tolerance over a 256-cycle window, counts */
#define MYSTROBE_LOCKCFG_MAXWIN_SHIFT 8u
#define MYSTROBE_LOCKCFG_MAXWIN_MASK  0x0700u  /* windows from loop close to LOCK_ERR, 2..7 (< 2 refused) */
#define MYSTROBE_LOCKCFG_RESET        0x0450u  /* centre 0, ptol 1, dtol 1, maxwin 4 */

/* ---- MEAS ---- (signed 16 bits: sum of the fb advance over W ref cycles minus 16 W, in 1/16 fb
 * cycles; one count is 2 fref / W at the VCO, 6.25 MHz at W = 64 and fref = 200 MHz; > 0: VCO fast) */

/* ---- PHASE ---- */
#define MYSTROBE_PHASE_STATE_MASK 0x000Fu  /* sampled Johnson state 0..15 */
#define MYSTROBE_PHASE_N_SHIFT    4u
#define MYSTROBE_PHASE_N_MASK     0x0070u  /* fb cycle count modulo 8 */

/* ---- TRIMTAB(r) ---- */
#define MYSTROBE_TRIMTAB_MASK   0x000Fu    /* bits 15..4 reserved: a write with them set is refused */

/* ---- TABLE(b): one row a band ---- */
#define MYSTROBE_ROW_VCO_MASK    0x000Fu   /* [3:0]   vco_code */
#define MYSTROBE_ROW_ILFD_SHIFT  4u
#define MYSTROBE_ROW_ILFD_MASK   0x00F0u   /* [7:4]   ilfd_code */
#define MYSTROBE_ROW_INJ_SHIFT   8u
#define MYSTROBE_ROW_INJ_MASK    0x0300u   /* [9:8]   inj_bias */
#define MYSTROBE_ROW_ADJ_SHIFT   10u
#define MYSTROBE_ROW_ADJ_MASK    0x3C00u   /* [13:10] ip_adj, signed -8..7 */
#define MYSTROBE_ROW_RESERVED    0xC000u   /* [15:14] zero: a write with them set is refused */

/* Writes to REF, SEARCH, LOCKCFG, TRIMTAB and TABLE are refused (REG_ERR, nothing changed) while
 * STATUS.BUSY; in IDLE, LOCKED and ERROR they are taken and apply from the next START. Writes to a
 * read-only register (ID, BAND, TRIM, MEAS, PHASE) or to an address that does not exist are refused. */

#endif /* MYSTROBE_REGS_H */
