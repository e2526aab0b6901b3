/*
 * mystrobe.c: C bring-up of the mystrobe PLL (see mystrobe.h). Register addresses and fields come from
 * mystrobe_regs.h, the logic's register map (rtl/README.md); only mystrobe_rd() and mystrobe_wr() touch
 * hardware.
 */
#include "mystrobe.h"
#include "mystrobe_regs.h"

/* Error flags in the order they are reported: a stopped reference explains every other flag, no divider
 * edges explain a failed search, and a failed search leaves the loop open (no lock attempt). */
static int error_code(uint16_t status)
{
    if (status & MYSTROBE_ST_REF_LOST)
        return MYSTROBE_REF_LOST;
    if (status & MYSTROBE_ST_NOFB_ERR)
        return MYSTROBE_NOFB_ERR;
    if (status & MYSTROBE_ST_BAND_ERR)
        return MYSTROBE_BAND_ERR;
    if (status & (MYSTROBE_ST_LOCK_ERR | MYSTROBE_ST_LOL))
        return MYSTROBE_LOCK_ERR;
    return MYSTROBE_OK;
}

int mystrobe_status(void)
{
    uint16_t status = mystrobe_rd(MYSTROBE_STATUS);
    int code = error_code(status);

    if (code != MYSTROBE_OK)
        return code;
    return (status & MYSTROBE_ST_LOCK) ? MYSTROBE_OK : MYSTROBE_BUSY;
}

void mystrobe_clear(void)
{
    mystrobe_wr(MYSTROBE_STATUS, MYSTROBE_ST_FLAGS);    /* write one to clear */
}

int mystrobe_bringup(uint32_t ref_khz)
{
    uint32_t ref_code, n;

    if (ref_khz < MYSTROBE_REF_MIN_KHZ || ref_khz > MYSTROBE_REF_MAX_KHZ)
        return MYSTROBE_BAD_REF;
    /* nearest step; a tie (an odd 1.25 MHz from a step) goes up */
    ref_code = (ref_khz - MYSTROBE_REF_MIN_KHZ + MYSTROBE_REF_STEP_KHZ / 2) / MYSTROBE_REF_STEP_KHZ;

    /* The bus answers once the logic is out of reset (it reads 0 until then): wait for the ID. */
    for (n = 0; mystrobe_rd(MYSTROBE_ID) != MYSTROBE_ID_VALUE; n++)
        if (n + 1 >= MYSTROBE_POLL_MAX)
            return MYSTROBE_TIMEOUT;

    /* The sequencer starts by itself after reset and takes no REF write or START while busy: stop it
     * (state IDLE, loop open, divider held), then load REF, clear the sticky flags and start. */
    mystrobe_wr(MYSTROBE_CTRL, MYSTROBE_CTRL_STOP);
    mystrobe_wr(MYSTROBE_REF, (uint16_t)ref_code);
    mystrobe_clear();
    mystrobe_wr(MYSTROBE_CTRL, MYSTROBE_CTRL_START);

    for (n = 0; n < MYSTROBE_POLL_MAX; n++) {
        uint16_t status = mystrobe_rd(MYSTROBE_STATUS);
        int code = error_code(status);

        if (code != MYSTROBE_OK)
            return code;
        if (status & MYSTROBE_ST_LOCK)
            return MYSTROBE_OK;
    }
    return MYSTROBE_TIMEOUT;
}
