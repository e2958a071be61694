// Register block of waspclk, written and read on reg_clk.

module waspclk_regs (
    input  logic        reg_clk,
    input  logic        div,
    input  logic        rst_n,

    // REGISTER PORT
    input  logic        reg_write,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // SETTINGS, DIVIDED CLOCK
    output logic        pll_en,
    output logic [4:0]  n_int,
    output logic [15:0] n_frac,
    output logic        band_manual,
    output logic [3:0]  band_set,

    // STATUS, DIVIDED CLOCK
    input  logic        locked,
    input  logic [3:0]  band,
    input  logic        cal_fail,
    input  logic        ref_lost,
    input  logic        ref_present,
    input  logic        using_pll
);

    localparam logic [2:0] ADDRESS_CONTROL = 3'd0;
    localparam logic [2:0] ADDRESS_N_INT   = 3'd1;
    localparam logic [2:0] ADDRESS_N_FRAC  = 3'd2;
    localparam logic [2:0] ADDRESS_BAND    = 3'd3;
    localparam logic [2:0] ADDRESS_STATUS  = 3'd4;
    localparam logic [3:0] BAND_BYPASS     = 4'd8;
    localparam logic [4:0] N_INT_RESET     = 5'd20;    // the sequencer's own reset ratio

    typedef struct packed {
        logic        pll_en;
        logic [4:0]  n_int;
        logic [15:0] n_frac;
        logic        band_manual;
        logic [3:0]  band_set;
    } settings_t;

    localparam settings_t SETTINGS_RESET = {1'b0, N_INT_RESET, 16'd0, 1'b0, BAND_BYPASS};

    // RESET RELEASE
    logic [1:0] port_reset_sync;
    logic       port_reset_n;
    logic [1:0] divided_reset_sync;
    logic       divided_reset_n;

    always_ff @(posedge reg_clk or negedge rst_n) begin
        if (!rst_n) port_reset_sync <= '0;
        else        port_reset_sync <= {port_reset_sync[0], 1'b1};
    end
    assign port_reset_n = port_reset_sync[1];

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) divided_reset_sync <= '0;
        else        divided_reset_sync <= {divided_reset_sync[0], 1'b1};
    end
    assign divided_reset_n = divided_reset_sync[1];

    // SETTINGS AS WRITTEN
    logic        written_pll_en;
    logic [4:0]  written_n_int;
    logic [15:0] written_n_frac;
    logic        written_band_manual;
    logic [3:0]  written_band_set;
    settings_t   written;

    always_ff @(posedge reg_clk or negedge port_reset_n) begin
        if (!port_reset_n) begin
            written_pll_en      <= 1'b0;
            written_n_int       <= N_INT_RESET;
            written_n_frac      <= '0;
            written_band_manual <= 1'b0;
            written_band_set    <= BAND_BYPASS;
        end else if (reg_write) begin
            case (reg_addr)
                ADDRESS_CONTROL: written_pll_en <= reg_wdata[0];
                ADDRESS_N_INT:   written_n_int  <= reg_wdata[4:0];
                ADDRESS_N_FRAC:  written_n_frac <= reg_wdata;
                ADDRESS_BAND: begin
                    written_band_manual <= reg_wdata[4];
                    written_band_set    <= reg_wdata[3:0];
                end
                default: ;
            endcase
        end
    end
    assign written = {written_pll_en, written_n_int, written_n_frac, written_band_manual, written_band_set};

    // SETTINGS TO THE DIVIDED CLOCK
    // sent is loaded only while no transfer is in flight and then holds still until the
    // divided side has copied it and its acknowledge has come back, so the copy never sees
    // a word in motion. A setting rewritten during a transfer goes in the next one.
    settings_t  sent;
    settings_t  taken;
    logic       request;
    logic [1:0] acknowledge_sync;
    logic       in_flight;
    logic       pending;
    logic [1:0] request_sync;
    logic       request_seen;

    assign in_flight = request != acknowledge_sync[1];
    assign pending   = in_flight || written != sent;

    always_ff @(posedge reg_clk or negedge port_reset_n) begin
        if (!port_reset_n) begin
            sent             <= SETTINGS_RESET;
            request          <= 1'b0;
            acknowledge_sync <= '0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], request_seen};
            if (!in_flight && written != sent) begin
                sent    <= written;
                request <= !request;
            end
        end
    end

    always_ff @(posedge div or negedge divided_reset_n) begin
        if (!divided_reset_n) begin
            taken        <= SETTINGS_RESET;
            request_sync <= '0;
            request_seen <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], request};
            if (request_sync[1] != request_seen) begin
                taken        <= sent;
                request_seen <= request_sync[1];
            end
        end
    end

    assign pll_en      = taken.pll_en;
    assign n_int       = taken.n_int;
    assign n_frac      = taken.n_frac;
    assign band_manual = taken.band_manual;
    assign band_set    = taken.band_set;

    // FLAGS TO THE PORT
    // ref_present is decoded from a counter, so every flag is launched from a flop of its
    // own to keep decoder glitches out of the synchronisers.
    logic [4:0] flags_launched;
    logic [4:0] flags_first;
    logic [4:0] flags;         // locked in bit 0 to using_pll in bit 4

    always_ff @(posedge div or negedge divided_reset_n) begin
        if (!divided_reset_n) flags_launched <= '0;
        else                  flags_launched <= {using_pll, ref_present, ref_lost, cal_fail, locked};
    end

    always_ff @(posedge reg_clk or negedge port_reset_n) begin
        if (!port_reset_n) begin
            flags_first <= '0;
            flags       <= '0;
        end else begin
            flags_first <= flags_launched;
            flags       <= flags_first;
        end
    end

    // BAND TO THE PORT
    // The band moves several bits at a search step, so it crosses held and qualified by a
    // toggle in the same way as the settings.
    logic [3:0] band_held;
    logic       band_request;
    logic [1:0] band_acknowledge_sync;
    logic [1:0] band_request_sync;
    logic       band_request_seen;
    logic [3:0] band_read;

    always_ff @(posedge div or negedge divided_reset_n) begin
        if (!divided_reset_n) begin
            band_held             <= BAND_BYPASS;
            band_request          <= 1'b0;
            band_acknowledge_sync <= '0;
        end else begin
            band_acknowledge_sync <= {band_acknowledge_sync[0], band_request_seen};
            if (band_request == band_acknowledge_sync[1] && band != band_held) begin
                band_held    <= band;
                band_request <= !band_request;
            end
        end
    end

    always_ff @(posedge reg_clk or negedge port_reset_n) begin
        if (!port_reset_n) begin
            band_read         <= BAND_BYPASS;
            band_request_sync <= '0;
            band_request_seen <= 1'b0;
        end else begin
            band_request_sync <= {band_request_sync[0], band_request};
            if (band_request_sync[1] != band_request_seen) begin
                band_read         <= band_held;
                band_request_seen <= band_request_sync[1];
            end
        end
    end

    // READ PORT
    logic [15:0] read_value;

    always_comb begin
        case (reg_addr)
            ADDRESS_CONTROL: read_value = {15'd0, written_pll_en};
            ADDRESS_N_INT:   read_value = {11'd0, written_n_int};
            ADDRESS_N_FRAC:  read_value = written_n_frac;
            ADDRESS_BAND:    read_value = {11'd0, written_band_manual, written_band_set};
            ADDRESS_STATUS:  read_value = {4'd0, band_read, 2'd0, pending, flags};
            default:         read_value = '0;
        endcase
    end

    always_ff @(posedge reg_clk or negedge port_reset_n) begin
        if (!port_reset_n) reg_rdata <= '0;
        else               reg_rdata <= read_value;
    end

endmodule
