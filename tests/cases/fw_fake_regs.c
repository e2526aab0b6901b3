/*
 * fw_fake_regs.c: a fake mystrobe register file for the host tests of fw/mystrobe.c (tests/test_fw.py).
 * It supplies mystrobe_rd() and mystrobe_wr() and keeps the logic's rules that the bring-up meets
 * (fw/mystrobe_regs.h, rtl/README.md): the bus reads 0 while the logic is in reset; the sequencer starts
 * by itself after reset and is busy; REF and START are refused while busy (REG_ERR, a sticky flag);
 * STOP is always taken; STATUS takes write-one-to-clear of its sticky flags; a START makes the scenario's
 * event happen at the given count of STATUS reads after it.
 *
 *     fw_fake SCENARIO REF_KHZ      (prints one line: rc=... and counts; the access log on stderr)
 *
 * SCENARIO: ok:N band:N lockerr:N nofb:N reflost:N lol:N (a flag, or lock, at the N-th STATUS read after
 * START); all:N (REF_LOST, NOFB, BAND and LOCK_ERR at once); stale:N (REF_LOST and LOCK_ERR already set
 * before the bring-up, lock at N); never (no lock, no flag); noid (ID never reads right); status (lock,
 * then mystrobe_status() and mystrobe_clear() are exercised after mystrobe_bringup()).
 */
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "mystrobe.h"
#include "mystrobe_regs.h"

static int reset_reads = 3;          /* accesses before the logic leaves reset */
static int busy = 0, started_by_fw = 0, locked = 0;
static unsigned ref_code = MYSTROBE_REF_RESET;
static uint16_t flags = 0;
static long reads = 0, writes = 0, status_reads_after_start = 0, refused = 0, accesses_before_first_write = -1;
static long event_at = -1;
static uint16_t event_flags = 0;      /* 0: the event is lock */
static int no_id = 0, never = 0;
static int ref_written = -1;

static void tick_event(void)
{
    if (!started_by_fw || never || event_at < 0)
        return;
    if (status_reads_after_start == event_at) {
        if (event_flags) {
            flags |= event_flags;
            if (!(event_flags & MYSTROBE_ST_LOL))
                busy = 0;
            locked = 0;
        } else {
            locked = 1;
            busy = 0;
        }
    }
}

uint16_t mystrobe_rd(uint8_t a)
{
    uint16_t v = 0;

    reads++;
    if (reset_reads > 0) {
        reset_reads--;
        fprintf(stderr, "rd %02x -> 0000 (reset)\n", a);
        if (reset_reads == 0)
            busy = 1;                 /* auto-start after reset */
        return 0;
    }
    switch (a) {
    case MYSTROBE_ID:
        v = no_id ? 0x1234 : MYSTROBE_ID_VALUE;
        break;
    case MYSTROBE_STATUS:
        if (started_by_fw) {
            status_reads_after_start++;
            tick_event();
        }
        v = (uint16_t)(flags | (locked ? MYSTROBE_ST_LOCK : 0) | (busy ? MYSTROBE_ST_BUSY : 0));
        break;
    case MYSTROBE_REF:
        v = (uint16_t)ref_code;
        break;
    default:
        v = MYSTROBE_MISSING_READ;
    }
    fprintf(stderr, "rd %02x -> %04x\n", a, v);
    return v;
}

void mystrobe_wr(uint8_t a, uint16_t d)
{
    int bad = 0;

    writes++;
    if (accesses_before_first_write < 0)
        accesses_before_first_write = reads;
    fprintf(stderr, "wr %02x <- %04x\n", a, d);
    if (reset_reads > 0) {            /* in reset: ignored */
        reset_reads--;
        return;
    }
    switch (a) {
    case MYSTROBE_CTRL:
        if ((d & ~0x3u) || (d == 0x3u) || ((d & MYSTROBE_CTRL_START) && busy)) {
            bad = 1;
        } else if (d & MYSTROBE_CTRL_STOP) {
            busy = 0;
            locked = 0;
        } else if (d & MYSTROBE_CTRL_START) {
            busy = 1;
            locked = 0;
            started_by_fw = 1;
            status_reads_after_start = 0;
        }
        break;
    case MYSTROBE_STATUS:
        if ((d & 0xFF81u))
            bad = 1;
        else
            flags &= (uint16_t)~d;
        break;
    case MYSTROBE_REF:
        if ((d & ~MYSTROBE_REF_MASK) || (d & MYSTROBE_REF_MASK) > 4 || busy)
            bad = 1;
        else
            ref_code = d, ref_written = d;
        break;
    default:
        bad = 1;
    }
    if (bad) {
        refused++;
        flags |= MYSTROBE_ST_REG_ERR;
    }
}

int main(int argc, char **argv)
{
    const char *colon;
    int rc, st1 = -1, st2 = -1;
    long n = -1;

    if (argc != 3) {
        fprintf(stderr, "usage: fw_fake SCENARIO REF_KHZ\n");
        return 2;
    }
    colon = strchr(argv[1], ':');
    if (colon)
        n = atol(colon + 1);
    if (!strncmp(argv[1], "ok:", 3) || !strncmp(argv[1], "status:", 7))
        event_at = n;
    else if (!strncmp(argv[1], "band:", 5))
        event_at = n, event_flags = MYSTROBE_ST_BAND_ERR;
    else if (!strncmp(argv[1], "lockerr:", 8))
        event_at = n, event_flags = MYSTROBE_ST_LOCK_ERR;
    else if (!strncmp(argv[1], "nofb:", 5))
        event_at = n, event_flags = MYSTROBE_ST_NOFB_ERR;
    else if (!strncmp(argv[1], "reflost:", 8))
        event_at = n, event_flags = MYSTROBE_ST_REF_LOST;
    else if (!strncmp(argv[1], "lol:", 4))
        event_at = n, event_flags = MYSTROBE_ST_LOL;
    else if (!strncmp(argv[1], "all:", 4))
        event_at = n, event_flags = MYSTROBE_ST_REF_LOST | MYSTROBE_ST_NOFB_ERR | MYSTROBE_ST_BAND_ERR |
                                    MYSTROBE_ST_LOCK_ERR;
    else if (!strncmp(argv[1], "stale:", 6))
        event_at = n, flags = MYSTROBE_ST_REF_LOST | MYSTROBE_ST_LOCK_ERR;
    else if (!strcmp(argv[1], "never"))
        never = 1;
    else if (!strcmp(argv[1], "noid"))
        no_id = 1;
    else {
        fprintf(stderr, "unknown scenario %s\n", argv[1]);
        return 2;
    }
    rc = mystrobe_bringup((uint32_t)strtoul(argv[2], NULL, 10));
    if (!strncmp(argv[1], "status:", 7)) {
        st1 = mystrobe_status();                    /* locked: OK */
        flags |= MYSTROBE_ST_REF_LOST;
        locked = 0;
        st2 = mystrobe_status();                    /* REF_LOST */
        mystrobe_clear();
    }
    printf("rc=%d reads=%ld writes=%ld status_reads=%ld refused=%ld ref=%d flags=%04x st1=%d st2=%d "
           "first_write_after=%ld poll_max=%u\n",
           rc, reads, writes, status_reads_after_start, refused, ref_written, flags, st1, st2,
           accesses_before_first_write, (unsigned)MYSTROBE_POLL_MAX);
    return 0;
}
